# Pump: A1's zero narrowed the pump's measured compliance at ss 100 C (band_overlap 28.02 -> 22.79 %) and moved the loop's static error

Seen: `signoff sim signoff/patap.toml tuning --corner ss_0p665v_100c` on the compensated cells/cp (commit e6fb105):
compliance 0.170 .. 0.450 V at pump codes 5 and 12, band_overlap 22.795 %, against 0.150 .. 0.450 V and 28.021 % on
the cell before (the same tree with cells/cp of 82223e7, run beside it). The row still holds (at least 10 %).

Cause: the pump-currents deck (meas/pump.py) turns one half on for about 110 ps from the parked operating point and
averages its current from 50 ps on. While up is on alone, dum gets the sink current only and falls (about 0.6 mV a
ps at ss 100 C on Cdm); behind the new pass gate A1's output oa follows such a step at once (the loop's gain above
its zero, the pairs' transconductance into the pass gate's resistance) instead of integrating it on Cc, so the
source current read in the window rises: at code 12, 81.4 uA at the middle of the range against 78.4 uA before,
while the sink current is the same (79.0 against 78.9 uA). i_mid, the mean of the two at the middle, rises by 1.9 %,
and the sink current at 0.15 V (75.8 uA, unchanged) falls outside its 5 % band. Runs on copies of the tree with
one servo's change alone: A1's pass gate alone gives 0.17 V and 22.795 %, A3's alone 0.15 V and 28.021 %; A1 with a
2-fin pass gate and Cc 300 fF (half the resistance) still 0.17 V.

Not fixed: the locked pump turns a half on alone only for the phase error (a few ps), so its dum moves by far less
than in the deck's window; the effect is the deck's reading of a lone half's current. Tried: the phase lead from Cd
against a smaller Cdm at dum instead of a zero on oa, which leaves oa integrating (Cdm 50 fF, Cd 350 fF, Cc 200 fF
on oa directly, A3 as compensated; the servo bench's AC decks, nominal): A1 at 42.4, 48.4 and 36.2 deg at tt, ss 0 C
and ff 0 C, short of 45 deg before any seed, with larger dum steps besides (the note 'Pump: dum stepped by half a
volt in the currents' pulses and narrowed the compliance at ff 0 C'). Not tried: a capacitor directly on oa that
ends the proportional path above A1's crossover (A1 crosses at 1.7 GHz at ff 0 C, so it would cost that corner its
margin).

The loop bench on the two trees side by side (`signoff sim signoff/patap.toml loop --corner C`, the trim table and
presets of 50994ff in both): static_phase_error 0.405 -> 0.377 ps at tt, 1.716 -> 1.824 at ss 100 C, 1.662 -> 1.771
at ss 0 C, 0.857 -> 1.020 at ff 0 C and 1.450 -> 2.006 at ff 100 C; error pk-pk 0.676 -> 0.061 ps at ff 0 C (A3's
limit cycle gone) and 0.090 -> 0.026 ps at ff 100 C; the post script's fitted loop gain 0.109 -> 0.064 a cycle at
tt, 0.072 -> 0.053 at ff 0 C, 0.069 -> 0.057 at ff 100 C, 0.097 -> 0.080 at ss 0 C. The static error's rise at the
fast corners and the lower fitted gain are not analysed; the servos' extra charge after a move of vctl (about half
the loop's restoring charge for some cycles, against it) is one candidate, the same proportional path of A1 under
the pumps' lone halves another.
