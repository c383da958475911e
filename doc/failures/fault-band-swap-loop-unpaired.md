# Planted fault: a band-bit swap in the line left the loop bench without a figure

Seen (bench loop at tt_0p70v_25c, `signoff sim signoff/patap.toml loop --corner tt_0p70v_25c`, on a copy of
36308f5 with a patch that put cells/dl_stage's 5.6 fF and 11.6 fF band switches on each other's band bit, on
both outputs; 8.0 minutes of one core): the post script exited 1, "can't pair edges one to one near 2.6023 ns:
two fb edges on one ref edge", and every row of the loop bench was "not measured". signoff counts a row that
gives no value as failed, so the fault would have been caught, but by a run that gave no figure, not by locked = 0.

Cause: the loop bench's preset band at tt, band 6, got band 10's line: 340.9 .. 403.4 ps over the pump's compliance
against the 250 ps period (tests/cases' tt parameter set, each band's row taken from the band with the same
capacitors switched in; `python3 tools/fault_predict.py band --bits 0,1,3,2 tests/cases/params_*.json` on commit
0c6b1d3). An error of 91 ps or more from the first cycle on comes near half a period, where the loop's
measurement (meas/loop.py, phase_errors) pairs each fb edge with its nearest reference edge and can no longer tell
which period an edge belongs to, and it stops with an error rather than print a figure.

Fix: the loop's planted fault is a slip whose run stays measurable: the pump's sign reversed
(tests/faults/cp_steering_up_dn_swapped.patch). Its loop runs from the preset to the end of vctl's range and
settles 52.5 ps slow, within half a period, and the bench prints static_error_ps = 52.524 (and, while the lock
test still held the static error to 5 ps, locked = 0; since the lock test reads no limit, static_phase_error
catches the fault, at five corners: signoff/patap.toml).
The band-bit swap would be caught by a figure in the tuning bench instead (band_overlap, predicted on CI's run of
0051b27's tuning tables by the same command with --tuning: -172.7 / 35.8 / -378.7 / -71.8 / -76.6 % at tt / ss
100 C / ss 0 C / ff 0 C / ff 100 C against 54.5 / 35.8 / 43.4 / 71.9 / 71.5 % clean), at the cost of five tuning
runs (about 30 core-minutes) against one loop run (about 8).

Left open: a loop whose error reaches half a period gives no lock figure at all, so the lock rows cannot tell a
loop far from lock from a run that failed; a pairing that follows the error from one cycle to the next would give
a figure there.
