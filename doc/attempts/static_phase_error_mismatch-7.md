# static_phase_error_mismatch, attempt 7: attempt 6's servoed pump with A3's zero, each pump point read settled

What was changed: cells/cp's A3 compensation (Cc3 500 fF x cscale behind a 4-fin slvt pass gate: a zero; A3 had no
phase margin before and a limit cycle at the fast corners), the design inputs made again from it (make
design-inputs on 46f8263), and the mismatch bench reads each pump point once it has settled by its own figure (4-cycle
means, runs of 20, 34 and 56 cycles; the note 'Mismatch bench: each pump point read before the servoed pump had
settled').

Figures (schematic; the mismatch bench in CI's run of 666b7dc, `bash .ci/run` on a clean clone, 20 seeds, 15 mV,
every seed decided):

| corner | static error (worst seed) | median | before (attempt 6, CI's run of 3f96126) |
|---|---|---|---|
| tt_0p70v_25c | 24.45 ps (101) | 6.80 ps | 25.65 ps |
| ss_0p665v_100c | 18.41 ps (97) | 6.28 ps | 18.22 ps |
| ss_0p665v_0c | 17.46 ps (101) | 6.87 ps | 18.32 ps |
| ff_0p735v_0c | 52.35 ps (199) | 6.05 ps | 50.04 ps |
| ff_0p735v_100c | 25.67 ps (101) | 8.03 ps | 24.93 ps |

Unmet; within a few percent of attempt 6 (better at tt and ss 0 C, worse at the others): A3's zero changes no
offset. Seed 199 at ff 0 C is a range failure: its detector gain is 0.0075 fC/ps against the nominal's 0.0855
(bandwidth 1.84 MHz, the row bandwidth_low_mismatch), so its balance sits far from the detector's zero. What sets
the rest is as in attempt 6 (A1's offset carried into vctl by the switch nodes). Next: a chopped A1, and the pump's
current held under mismatch.
