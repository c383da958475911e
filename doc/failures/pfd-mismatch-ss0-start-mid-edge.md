# pfd: the mismatch bench decides no seed at ss 0.665 V 0 C with the redrawn cell

Seen: `make mismatch-diag MM_ARGS="--only pfd" MM_TAG=pfd CORNER=ss_0p665v_0c` on commit f7336e4 (the cell of
8485b0e): the spacing part ran, but the static part's nominal point failed ("nominal_bal_p1_on point 0 (vctl
0.3019 V): the charge per cycle moves by 3.40 ps of phase error after running on: not settled"), so every seed was
undecided (static_undecided = 20, no static_error_ps). Six of the nominal's guiding grid points moved by 1.4 to 4.4
ps too. At tt, ss 100 C, ff 0 C and ff 100 C every seed was decided.

What the deck shows (nominal_bal_p1_pt0.txt and _on_pt0.txt in the run folder): the PFD's pulses are steady from the
first cycle (up and dn above vdd/2 for the same width each cycle, to the deck's 4 ps step), while the pump's net
charge per cycle runs +6.8e-15, +3.2e-15, +6.6e-16, -3.3e-16, +4.3e-16, +9.4e-16, +5.3e-16, +4.6e-16 C (about 70 uA
of gain: 10 ps of phase error per 7e-16 C): the pump is still settling from its start. The deck starts from the saved
state at the clock's edge, solved as an operating point with the detector's nets held, and at that instant this
cell's up and dn were at 0.26 and 0.33 V (mid-edge): the pump's operating point was solved with its switches half
on. At the same instant they were at 0.70 / 0.70 V at tt (both on, in the overlap), 0.05 / 0.04 V at ss 100 C, and the
cell before's at 0 / 0 V at ss 100 C (it is slower from ref to up: four stages against this cell's two; this cell's
19.1 ps at ss 0 C, pfd-sensitivity).

Cause: the start instant of the bench's detector-and-pump deck falls on this faster cell's output edges at ss 0 C,
and the pump's servo loops then take longer than the deck's runs to recover. Check: the same deck
(nominal_bal_p1_on.sp in the bench's folder of that run,
build/signoff/mismatch-pfd-ss_0p665v_0c/spec/mismatch/ss_0p665v_0c as make mismatch-diag names it, run again outside
the bench with ngspice and the run's start-up file; the record gives neither the command line nor the edited deck's
name) with the PFD's held
state replaced by its state before the edge (both set nodes, upb, dnb, rstb and the C-element's middle node at vdd;
up, dn, c_m and rst_eq at 0) gave +2.1e-16 C in its first cycle and +7.5e-16 to +8.2e-16 C in each of the next seven
(within 0.3 ps of phase error): settled.
The cell before at ss 0 C by the same command (MM_TAG=pfdbefore, on f7336e4 with commit 25f6267's cells/pfd.spice): its outputs at 0 /
0 V at the deck's start, the nominal decided (+1.62 ps) and every seed decided (sigma 2.44 ps, worst 4.96 ps), so
the failure comes with this cell.

Not fixed here: the PFD's timing is not the thing to change, and the mismatch bench is not this cell's; a start of
the deck at an instant where no detector output is switching (or a held state taken there) would remove the
dependence.
