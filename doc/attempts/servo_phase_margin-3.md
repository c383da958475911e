# servo_phase_margin, attempt 3: A1's phase lead from Cd against a smaller Cdm, no zero on oa

Tried (design runs on the servo bench's AC decks, nominal; the note 'Pump: A1's zero narrowed the pump's measured
compliance at ss 100 C (band_overlap 28.02 -> 22.79 %) and moved the loop's static error'): Cc 200 fF on oa itself,
Cdm 50 fF directly on dum and Cd 350 fF behind its pass gate (dz), A3 as compensated, so that the phase lead of Cd's zero,
at most asin(Cd / (Cd + 2 Cdm)), grows from 30 to about 60 deg.

Figures (schematic): A1 at 42.4 deg at tt, 48.4 at ss 0 C and 36.2 at ff 0 C, short of 45 deg before any seed, and
dum stepped further while a half pumped (the note 'Pump: dum stepped by half a volt in the currents' pulses and
narrowed the compliance at ff 0 C'). Not kept.

Analysis of the three attempts: A1's loop has two integrators, dum and oa. A zero on oa gives it margin, but then
oa follows dum, and dum slews whenever one half pumps alone, so the measured currents of a lone half move with it;
a phase lead at dum alone is bounded by Cdm against Cd, and a small Cdm lets dum step further. What would hold both: a
parking node that does not slew while a half pumps alone (a lower-resistance tie of dum to vctl, or a replica half
that takes the parked half's current), not tried. The cell keeps A1's integrator (attempt 6's A1, 19.2 to 31.2 deg
nominal, down to 8.7 deg at ff 0 C's seed 191) with A3's zero.
