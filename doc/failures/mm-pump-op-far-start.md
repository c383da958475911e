# mm: with the pump in, a start at another vctl did not solve by direct iteration

Seen: the mismatch bench with the pump and filter in its flat macro (their nets solved by the operating point, as
the bias block's), at tt_0p70v_25c, band 6: the search's second run, at vctl 0.55 V from the saved state of the
run at 0.35 V, did not solve by direct iteration with KLU nor with Sparse ('Transient op failed, timestep too
small', the first warning a singular matrix at an internal node of a pump transistor), and the bench fell back
to a 14-period run from 0 V. The same deck run again outside the bench with KLU and gmin stepping allowed solved
(26 s against 19 s for a start whose operating point holds the pump too). The record names neither that deck's file
and folder nor the command: the bench (as committed in f22edf5, the first commit with the pump in) wrote each run's
deck into its run folder as TAG.sp and ran it there with `ngspice -b TAG.sp` (meas/spice.py, run_deck), the
search's second run as nominal1.sp, whose .options line with gmin stepping allowed reads `method=trap klu` in place
of `method=trap klu gminsteps=0 srcsteps=0`. Steps of 0.03 and 0.05 V solved directly (schematic, the
bench's decks, working tree before commit f22edf5).

Holding the pump's nets at their saved values instead (so that the operating point solves at once) is no cure:
the pump's replica and servo amplifiers then settle in the transient, and after a 0.2 V step of vctl the pump's
charge per cycle still moved by about 1e-16 C (over 1 ps of phase error) ten cycles in, where the start that
solves the pump settled within two cycles to within 2e-17 C (the same decks run again outside the bench, 12 periods
each; the record names neither their files nor the command).

Fix: a start at a vctl more than FAR_V (0.06 V) from its saved state's is solved by KLU with gmin stepping
(SOLVERS_FAR), then, failing that, from 0 V; every start is still checked (check_start, the pump's nets within
the supply). Each held run of the balance search starts from the state of the run before it, so its step is
small.
