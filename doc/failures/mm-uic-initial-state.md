# mm: a run started from a saved state with uic settled like a cold start

Seen: the mismatch bench's seed runs, started with `tran ... uic` and an `.ic` line for every net of the macro
(the state of a settled nominal run at a rising clock edge), re-settled as if from 0 V: the line delay read
601, 344, 284, 266 ps over the first periods (tt, band 2, vctl 0.47 V) and the bias line vbn ended at 0.477 V
against 0.528 V, although the state was that of a run already periodic at 250.3 ps (schematic). Before that, a
cold start (every net at 0 V) needed about 3 ns before its spacings stopped moving: the bias block charges the
gates of the 22 stages' headers and footers with its 10 to 40 uA (vbn reached 0.43 V at 1 ns, 0.524 V at 2 ns).

Cause: with uic, ngspice does not solve the circuit at t = 0; the nets without an `.ic` (inside the kit's clock
buffers) and the devices' charges start inconsistent with the given voltages, and the bias block's internal
nets, pushed off their state in the first step, drag the bias lines back to a cold start.

Fix: only the first nominal run starts cold (uic, 14 periods: the kit buffers' own operating point does not
solve, see bench-kit-buffer-operating-point.md); every later run gives the previous run's state as `.ic` and
lets ngspice solve the operating point with those nets held (no uic). From the saved state the nominal line
delay reads 250.35, 250.34, 250.33 ps from the first period on; a seed's spacings settle within about 0.2 ps
after 5 periods (the bias moves by its own mismatch), so a seed run lasts 7 periods.
