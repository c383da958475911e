# loop: the nominal static error grew at the ss and ff corners when the PFD's reference moved to phb0

Seen: the loop bench on commit 3f2e654's circuits (`signoff sim signoff/patap.toml loop -j 5 --out
build/signoff/main-loop`, the same circuits as 75aa3de): locked at every corner, the signed static error (mean of
t_fb - t_phb0 - period over the window) +0.007 ps at tt, -2.845 ps at ss 0.665 V 100 C, -1.874 ps at ss 0 C,
+2.102 ps at ff 0.735 V 0 C and +1.615 ps at ff 100 C; CI's run of 83c9a6e, before the change, 0.17, 0.22, 0.89,
0.15 and 0.40 ps (magnitudes). The row static_phase_error (at most 5 ps) is met with 2.15 ps to spare at its
worst corner.

Suspected first: phb0 carries the lanes' 20 fF, which lie outside the IP and do not spread, while fb's replica of
it (cl_fb) is 20 fF x cscale, so at ss (cscale 1.2) fb is loaded by 4 fF more and at ff (0.8) by 4 fF less: the sign
of the error follows cscale. Check: the same loop deck at ss 100 C with cl_fb and cl_fbb at 20 fF unscaled (a copy
of the tree; `signoff sim signoff/patap.toml loop --corner ss_0p665v_100c`, schematic): locked, -2.172 ps
(vctl 0.323 V at the end against 0.339 V). The load accounts for 0.67 ps of the 2.85 ps.

Second check: the detector alone (pfd and cp, ref and fb from kit buffers with 15 ps edges, vctl held at the loop's
0.339 V, code 10; `make pfd-detector CORNER=ss_0p665v_100c PFD_ARGS="--periods 250 --code 10 --vctl 0.339"
PFD_TAG=-nomoff`): zero crossing -0.556 ps, overlap 47.1 ps, i_up 68.3 uA, i_dn 67.8 uA.

Cause, as far as these runs go: about 0.7 ps from the replica load's spread and about 0.6 ps from the detector's
own offset with sharp edges; the remaining 1.6 ps was not located. phb0 and fb reach the PFD through the same kind
of buffer with equal loads at tt, where the error is 0.007 ps, so the rest follows the corner, not the paths:
likely the PFD's input offset with the phase buffers' slower edges (the detector deck drives it with 15 ps edges),
which no run here measured.

Not fixed: an unscaled replica is not buildable (every capacitor of the IP spreads with cscale); a replica of the
lanes' load made of gate capacitance (which does not follow cscale) was not tried. The row is met at every corner.
