# Pump: the sink-current servo A3 had no phase margin (two integrators, no zero); A1 had 20 to 31 deg

Seen: the servo bench (`signoff sim signoff/patap.toml servo --corner C`, benches/servo.py) on cells/cp of commit
82223e7 (Cc3 = 400 fF x cscale on ob, Cc = 200 fF x cscale on oa, schematic). A3's loop, broken at the gates of N143
and N145 with the pump parked at the loop preset's lock point: phase margin 5.90 deg at tt (611 MHz), -6.49 deg at
ff 0.735 V 0 C (1076 MHz), -2.66 deg at ff 0.735 V 100 C (928 MHz), 21.67 and 31.75 deg at ss 0 C and ss 100 C; under
the mismatch bench's offsets down to -7.63 deg (tt, seed 199) and -11.21 deg (ff 0 C, seed 97). The bench's parked
transient at ff 0 C sat in a limit cycle: the charge per cycle into the held vctl 2.35 fC pk-pk, and neither the
vctl step nor the phase step settled in 80 cycles; at ff 100 C the steps' kick grew into one (extra charge 3.6 times
the loop's restoring charge after the vctl step). A1's loop had 19.3 to 31.2 deg nominal and down to 7.8 deg (ff
0 C, seed 191).

Cause: A3's loop has two integrating nodes, nd (the replica leg's drain between the cascoded share of the reference
and the leg: a high-impedance node) and ob (Cc3), and no zero; the diode vbn's pole and the pairs' own poles then
take it past -180 deg below its crossover, the more so at ff, where the pairs' transconductance is highest. A
larger Cc3 only moves the crossover down (Cc3 x 4 left ff 0 C at +6.4 deg). A1 is two integrators too (dum and oa);
Cd's zero behind its pass gate gives at most asin(Cd / (Cd + 2 Cdm)), 30 deg, of phase lead against Cdm =
100 fF directly on dum.

Fix: a zero on each servo's output: Cc3 (500 fF x cscale) behind an always-on nmos_slvt + pmos_slvt pass gate of 4
fins (node zb), Cc (200 fF x cscale) behind one of 1 fin (node za). Above the zero each loop is one integrator
(nd, or dum) times the amplifier's transconductance into the pass gate's resistance, so the crossover no longer
depends on Cc. The pass gates' sizes from a sweep on the servo bench's decks (build-only exploration, AC at tt,
ss 0 C and ff 0 C, then all 20 seeds at every corner): A3 with 2 fins crossed at 2.2 to 3.5 GHz (45.8 deg at
ff 0 C), with 8 fins the zero rose above its crossover (41.5 deg at ff 0 C); 4 fins and 400 fF gave 47.0 deg at ff
0 C's worst seed (97), 500 fF kept more margin without the slew of a much larger Cc3 from the loop bench's 0 V start
(the slow corners' A1 start in the note 'Pump: the servoed pump's loop did not lock at ff 0 C (A3 oscillated), nor
at the slow corners (A1's slow start)'); a capacitor on nd lowered A3's crossover below the zero and lost margin
(35.5 deg at tt with 20 fF). A1 with 2 fins had 44.3 deg at tt's and ff 100 C's seed 199; with 1 fin 53.7 deg at
worst (ff 0 C, seed 53) and a crossover of 0.6 to 1.7 GHz, which settles a move of vctl sooner. The figures after
the fix are in cells/cp's opening comment.

After the fix, a +10 mV move of vctl still costs the loop some charge: A1 moves dum after vctl, and of the charge
that this takes (about Cd + Cdm times the move) the share pumped while both halves overlap goes into vctl, about
0.4 to 0.5 of the loop's restoring charge in the first cycles, decaying over 4 (ff 0 C) to 18 (ss 0 C) cycles with
the time constant of A1's zero. Tried on the same decks (tt and ff 0 C, nominal): Cd at 100 or 50 fF, now that oa
holds A1's zero, shortens that settle at tt from 10 to 6 or 4 cycles and takes A1 at ff 0 C from 68.9 to 65.6 or
58.7 deg nominal (the seeds take some 17 deg more there); not taken.
