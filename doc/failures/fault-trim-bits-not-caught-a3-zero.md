# Faults: the pump's trim-bits fault not caught on the servoed pump with A3's zero

Seen: CI's runs of 666b7dc and 2960947: the fault cp_trim_bits_swapped (codes 8 .. 11 give 5 .. 8 units) reran the
model bench at the five corners; bandwidth_low fell to 10.699 MHz at tt and 12.750 MHz at ss 100 C, but the bench
gave no figure at ff 0 C and ff 100 C (the detector's -5 and +5 ps runs still moved by 0.239 and 0.216 ps of error
over their last 16 of 72 cycles) nor at ss 0 C (the compliance deck pump_compliance_3_5_6_7_9_10_11: `Transient op
failed, timestep too small`), and signoff counts a row with errored runs as errored, not failed: the fault check
failed. A trial with 128-cycle detector runs (`signoff sim signoff/patap.toml model --corner ff_0p735v_0c` on a copy
of 6ed4f28 with the patch) still moved by 0.568 ps over its last 16 cycles.

Cause: at code 8 the patched pump carries 5 units in place of 9, A1's loop runs at a lower gain and rings without
settling within the runs at the fast corners (A1's margin, patap:spec:servo_phase_margin); the compliance deck's
operating point at ss 0 C is not continued from a solved one at that pass. On the cell before A3's zero the fault was
caught at every corner (9.04 to 12.22 MHz, CI's run of 3f96126).

Not fixed; on the pending list (patap:faults:cp_trim_bits_swapped), with what would fix it: the detector's
undecided read printed as a bound with a row that judges it, the compliance decks' operating point continued from a
solved one, and A1's margin.
