# top: the replicas of the lanes' load did not take the capacitors' spread

Seen: patap_top's cl_ref, cl_fb and cl_fbb, the 20 fF replicas of the lanes' load on ref, fb and fbb, were
written as plain 20f, and the macro's comment said that the corners do not scale them. The specification's
corners spread every ideal capacitor of the IP by 20 % (the corner parameter cscale: 1.2 at ss, 0.8 at ff); only
the lanes' own 20 fF, outside the IP, are not scaled.

Cause: the replicas were taken for the lanes' loads that they copy, not for the capacitors of the IP that they
are. At ss (cscale 1.2) the PFD's inputs ref and fb then carried 20 fF while every ideal capacitor inside the IP
carried 1.2 times its value, and at ff 0.8 times: the corners did not hold the spread on these three nets.

Fix: cl_ref, cl_fb and cl_fbb are {20e-15*cscale}, as every ideal capacitor of the IP is (patap blocks and
ports, Rules that every block keeps); the comment says so. The lanes' 20 fF in the benches stay unscaled.

Measured: bench mismatch at ss 0.665 V 100 C (`signoff sim signoff/patap.toml mismatch --corner ss_0p665v_100c`,
schematic), on commit 1f4e4ee against commit 2f1f19d (whose circuit is that of 5980c74: this fix with the
div_load on ck_n): the longest 20-80 % edge over the lanes' phases and fb, fbb
(phase_edge_ps) 21.97 -> 25.11 ps, fb and fbb's 24 fF now slower than the lanes' 20 fF; spacing with no
mismatch 4.871 -> 4.369 ps; spacing_error_ps over 20 seeds 14.371 -> 13.825 ps (690 transistors against 684, so
the seeds' draws fall on other devices too); the same lock point (vctl 0.3325 V, band 2).
Bench loop at the same corner (`signoff sim signoff/patap.toml loop --corner ss_0p665v_100c`, the same two
commits, schematic): static_error_ps 1.37 -> 0.788, start_error_ps 42.33 -> 42.15, error_pp_ps 0.183 -> 0.179,
power_mw 1.879 -> 1.903, settle_ns 24.99 both, locked both.
