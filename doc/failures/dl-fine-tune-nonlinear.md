# dl: the fine tune's gain fell 8x across the vctl range

Seen (bench tuning's line sweep, schematic, tt, band 6 of a stage with one nmos_slvt MOS capacitor of 40 fins a
output, source/drain on vctl): the line delay was 303.0, 270.8, 249.1, 235.7 and 232.0 ps at vctl 0.15, 0.25,
0.35, 0.45 and 0.55 V, a slope of 322, 217, 134 and 38 ps/V; the same capacitor at l=42n with twice the fins
gave the same shape (316 to 37 ps/V). The loop's bandwidth is proportional to K_DL, and a trim by band cannot
follow a gain that changes within the band.

Cause: the channel inverts only while the output is above vctl + Vt; above vctl of about vdd - Vt - 0.1 V the
output's swing hardly reaches inversion, so the capacitor stops tuning, while at low vctl it tunes hardest.
The kit's lowest threshold (slvt) is already in use; the other thresholds (lvt, rvt) move the curve the other
way.

Fix: half the capacitor keeps source/drain on vctl, the other half has them on vs, a source follower of vctl
inside the stage (nmos_slvt nfin=2, sink nmos_rvt nfin=1 at vbn, 20 fF x cscale on vs), so that its curve sits
one Vgs higher. The same test with 20 + 20 fins gave 229, 196, 176 and 138 ps/V (tt, band 6). The chosen stage
(18 + 18 fins) gives, in bench tuning, K_DL of 102 to 171 ps/V over every band and segment at tt (99 to 198 over
the five corners), falling about 1.4x within a band from 0.15 V to vdd - 0.15 V. Cost: band 0 at the fast end
slowed by about 20 ps at tt (the shifted half still tunes there), which the stronger input devices paid for.
