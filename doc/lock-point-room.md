# Lock points' room to the pump's compliance

The model bench prints, at each corner, for the cold start's lock point (over the input rates and bands that the
band search and the trim table give) that lies nearest an end of its pump code's compliance once vctl's excursion
under the specification's 20 mVpp supply ripple at 5 MHz is taken off (model.figures.compliance_room):
vctl_room_mv, its room to that end, and vctl_room_after_ripple_mv, that room less the excursion's amplitude. A
positive figure leaves the lock point inside its code's compliance under the ripple; temperature drift after the
search is not in it.

Source: model (the loop model on block measurements of the schematic, cells/cp with A3's zero and the bootstrap
follower, the detector's offset at three points of the compliance), the ten runs of `make design-inputs` on commit
2aeffb8 (`signoff sim signoff/patap.toml model --corner C -j 1`, and with `--at
cwire=0.3e-15` for 0.3 fF), read from each run's command.log under build/design-inputs/model-C-L.

| corner | room, 0.15 fF (mV) | after the ripple, 0.15 fF (mV) | room, 0.3 fF (mV) | after the ripple, 0.3 fF (mV) |
|---|---|---|---|---|
| tt_0p70v_25c | 139.49 | 124.31 | 73.65 | 54.46 |
| ss_0p665v_100c | 67.54 | 50.41 | 34.04 | 15.60 |
| ss_0p665v_0c | 47.26 | 21.01 | 80.72 | 57.68 |
| ff_0p735v_0c | 121.57 | 108.62 | 95.57 | 78.91 |
| ff_0p735v_100c | 100.52 | 90.96 | 50.57 | 38.15 |

On the cell before the follower (A3 with its zero, one offset, make design-inputs on 46f8263), after the ripple:
+124.22, +53.14, +11.48, +106.43 and +90.51 mV at 0.15 fF, and +57.28, +19.31, +41.51, +73.43 and +42.58 mV at 0.3 fF.
On the cell before that (A3 without its zero, CI's run of 3f96126 and make design-inputs on 50994ff), after the ripple:
+124.82, +48.16, +2.53, +108.08 and +88.35 mV at 0.15 fF, and +56.95, +9.80, +31.06, +71.95 and +32.69 mV at 0.3 fF
(the same corner order).
