<!-- Hand-written notes on how the figures were made and on the runs before; tools/datasheet.py includes this file whole (less this line) in doc/datasheet.md, under 'How the figures were made'. -->
### The results, row by row

The doubled-load report doc/wire2x.md is generated from CI's run of 3dc75ed and the doubled run of the same commit (make wire2x on 3dc75ed, every bench in it).

Missed, and on `signoff/pending` with their reasons: model_agreement at ff 0.735 V 100 C (26.8 %; met at the other
four corners, 7.5 to 17.8 %, every figure decided), judged since attempt 5 on the model of the bandwidth rows, the
block measurements themselves (before, on a model re-fitted to the macro's own factors); the transistors' static
error against vctl at ff 100 C does not follow the detector block's offset table, and the pump's lag after a change
of the error is not in the model (five attempts recorded); tap_spacing at every corner (three attempts recorded),
static_phase_error_mismatch at every corner (18.5 to 52.7 ps, every seed decided; A1's offset, carried into vctl by
the switch nodes at each turn-on, sets most of what is left, doc/pump-slope.md; seven attempts recorded). The
project's row model_agreement_decided fails where model_agreement's figure is a lower bound; it is met at every
corner now. The project's rows bandwidth_step_low and bandwidth_step_high judge the loop's bandwidth on transistors
at the step bench's point (the first-order equivalent of each sign's step response): 26.0 to 41.0 MHz.

The row supply_ripple_jitter is met on the model at every corner (1.11 to 2.44 ps). The transistor ripple runs that
tested the model's formula were of the follower pump (doc/ripple.md): they confirmed it within 10 % at tt and
ss 0 C, gave 4.39 ps at ff 100 C against the model's 0.79 ps and the limit's 3 ps (the formula left out the
detector's offset against vctl and the input stage on vctl), and two cold-start lock points ran to the pump's rail
under the ripple, past the top of a compliance where that pump's restoring slope turned negative. On the servoed
pump the restoring slope stays above zero over every lock code's whole compliance (least 133.5 ps/V,
doc/pump-slope.md) and the model puts every cold start's lock point inside its compliance with the ripple (least room
2.5 mV at ss 0 C); on transistors it gives 1.37 ps at ff 100 C (1.70 ps raw pk-pk), inside 3 ps but twice the
formula's 0.64 ps there, and the other corners' ripple runs have not been repeated on it (signoff/pending:
supply_ripple_transistors, lock_point_room).

With every wire load doubled (doc/wire2x.md): lock_corners holds at every corner (static error 0.235 to 1.083 ps,
where the follower pump's loop had not settled by 44 ns at ss 100 C) and the mismatch bench decides every seed
(static_phase_error_mismatch 14.6 to 45.5 ps); the logic bench fails one case of 56 with the tt block measurements at
doubled loads (zero_pairing at 4.0 GHz on band 4, as on the follower pump's doubled run), and model_agreement misses
at tt too (49.1 %). The other rows' margins at both loads are in that file.

The flow's rows are met on the control logic's routed block (source 'layout': the kit's stock OpenROAD flow,
timed on the kit's slow and fast logic libraries with the extracted wires and the 5 % derate; doc/blocks.md,
Layout), the least margin the fast corner's hold slack, 34.7 ps.

Rows not met, and parts of the specification not built yet, stand in `signoff/pending` with their reasons (CI
prints that list); the rows missed after three recorded attempts have them in `doc/attempts/`. Every figure above
comes from the schematic (the leaf cells' xschem netlists with `{cwire}` on every net and junction areas on every
transistor; no layout) or from the loop model on block measurements of the schematic, as the source column says.


### What a sign-off cost, run by run

CI's run of commit 3dc75ed (the servoed pump in cells/cp, the loop-factor deck of 120 cycles; `bash .ci/run` on a
clean clone with ../shared beside it and an empty HOME, 8 cores) took 62.7 minutes and ended in SIGNOFF OPEN, the
four planted faults caught (faults: 4 of 4, 20.5 minutes); its `signoff run` took 62.3 minutes and 248.5
core-minutes; 1185 tests passed and 2 listed misses in 7.4 minutes beside it. make wire2x (on 4 cores) and one
transistor ripple run ran beside the whole of it. CI's run of 3f96126 earlier the same day (the same cells and
design inputs, the loop-factor deck of 46 cycles) took 45.5 minutes and 221.1 core-minutes and ended in SIGNOFF FAIL
(logic_bench and, through it, the logic's fault; the step bench stopped at the ss corners): the repairs are in
doc/failures/logic-loss-streak-before-jump.md and step-factor-plateaus-servo-settle.md.

The final run: CI's run of commit 0051b27 (`bash .ci/run` on a clean clone with ../shared beside it and an empty
HOME, 8 cores; its tree that of 1ac46a4 but for the README, signoff/pending, tools/results_table.py and its tests)
took 70.9 minutes (aim: 30) and ended in SIGNOFF OPEN, both planted faults caught (faults: 2 of 2, 10.4 minutes);
its `signoff run` took 70.2 minutes and 420.5 core-minutes (aim: about 200); 920 tests passed and 2 listed misses in
13.8 minutes beside it. Every figure equals that of 1ac46a4's run below. Every bench's run folders took longer than
in that run, made on the same machine some two hours before (run_costs' sum 405.2 minutes against 362.4; the flow
10.1 minutes of wall and 15.1 core-minutes, its fault run 13.1): the same tree's cost moved by 13 % between two runs
on one machine, so compare the paragraphs below with that in mind.

CI's run of commit 1ac46a4 (`bash .ci/run` on a clean clone with ../shared beside it and an empty
HOME, 8 cores) took 61.4 minutes (aim: 30) and ended in SIGNOFF OPEN, both planted faults caught (faults: 2 of 2,
8.0 minutes, the two at once); its `signoff run` took 60.8 minutes and 373.2 core-minutes (aim: about 200); 919
tests passed and 2 listed misses in 12.0 minutes beside it. Every figure equals that of CI's run of 6ef97b9 below
at every row and corner; the flow's rows are new. The flow bench took 7.8 minutes of wall and 11.8 core-minutes
(its own comment line: the user and system time of flow/run.sh and its processes, on 2 threads), its run with the
layout's fault 6.8 minutes and 10.3 core-minutes, so the flow adds about 22 core-minutes to a whole run; the rest of
the rise against 6ef97b9's 323.7 is in the transistor benches (the mismatch bench's five runs 91.1 minutes of wall
against 71.2 in cae8cba's run below), whose decks are unchanged: the two runs were not made side by side. Each run
folder's wall time in this run (minutes; `python3 tools/run_costs.py` on its run folder):

| bench | ff_0p735v_0c | ff_0p735v_100c | ss_0p665v_0c | ss_0p665v_100c | tt_0p70v_25c | sum |
|---|---|---|---|---|---|---|
| flow |  |  |  |  | 8.0 | 8.0 |
| logic |  |  |  |  | 8.8 | 8.8 |
| loop | 10.8 | 10.7 | 10.6 | 10.8 | 10.5 | 53.4 |
| mismatch | 19.0 | 16.2 | 18.4 | 17.0 | 20.5 | 91.1 |
| model | 11.3 | 11.0 | 12.1 | 11.8 | 12.0 | 58.1 |
| step | 23.5 | 19.0 | 25.1 | 22.1 | 23.2 | 112.9 |
| tuning | 5.8 | 4.8 | 6.9 | 6.9 | 5.9 | 30.2 |
| all |  |  |  |  |  | 362.4 |

CI's run of commit 6ef97b9 (`bash .ci/run` on a clean clone with ../shared beside it and an empty
HOME, 8 cores, nothing else on the machine) took 55.9 minutes (aim: 30) and ended in SIGNOFF OPEN, the logic's
planted fault caught (faults: 1 of 1, 7.3 minutes); its `signoff run` took 55.4 minutes and 323.7 core-minutes (aim:
about 200; on a 2-core machine that is about 2.7 hours, so CI there would not land within its 120 minutes); 840
tests passed and 2 listed misses in 10.9 minutes beside it. Its figures equal those of CI's run of 7549509 (61.2
minutes, 400.3 core-minutes on another machine) at every row and corner but the loop at ff 100 C (its preset moved
to band 9), the model's cold start (0.375 us, was 0.37) and the logic's rows (56 cases, lock time 0.4275 us). Both
aims stay on signoff/pending (ci_time, bench_cost). The paragraphs below are of the earlier runs they name.

CI's run of commit 83c9a6e (`bash .ci/run` on a clean clone with ../shared beside it and an empty HOME, 8 cores)
took 67.8 minutes and ended in SIGNOFF OPEN patap (not signed off) (all that failed stands on the pending list);
the project's tests, run beside signoff: 571 passed in 3.9 minutes. Its `signoff run` took 67.1 minutes and 342.5
core-minutes (the user and system time of signoff and every process that it waited for, /usr/bin/time in
.ci/run), with the doubled run of the loop, tuning, model and logic benches (four jobs) beside it for its first 55
minutes; every figure of the table above was the same in it as in CI's run of cae8cba, but for the logic bench's
two rows (its out-of-range case changed between them). CI's run of cae8cba, with nothing else on the machine for
its first 45 minutes, took 52.0 minutes, its `signoff run` 51.3 minutes and 350.7 core-minutes. Each run's wall
time in that run (minutes; `python3 tools/run_costs.py` on its run folder: the span of each run folder's file
times, about one core's time with every core busy):

| bench | ff_0p735v_0c | ff_0p735v_100c | ss_0p665v_0c | ss_0p665v_100c | tt_0p70v_25c | sum |
|---|---|---|---|---|---|---|
| logic |  |  |  |  | 10.2 | 10.2 |
| loop | 11.7 | 12.0 | 11.4 | 11.0 | 11.5 | 57.5 |
| mismatch | 15.2 | 12.2 | 15.1 | 15.4 | 13.3 | 71.2 |
| model | 13.6 | 12.2 | 12.1 | 11.6 | 12.1 | 61.6 |
| step | 26.9 | 21.6 | 25.6 | 23.4 | 26.4 | 124.0 |
| tuning | 6.1 | 5.1 | 7.8 | 7.6 | 6.6 | 33.1 |
| all |  |  |  |  |  | 357.6 |

The best whole run so far is CI's run of e3b88b3 (48.1 minutes, 336.1 core-minutes). What each bench measures for
its cost, what was cut and what was tried, with the runs: doc/costs/loop.md, tuning.md, model.md, step.md,
mismatch.md; the three attempts at the aims and why they are out of reach with this design (the loop and step
benches alone need 115 to 135 core-minutes at about 11 s of one core a simulated nanosecond of patap_top):
doc/attempts/bench_cost-1.md .. -3.md. The aims (per corner on one core: loop 7 minutes, tuning 5, model 8, step
10, mismatch 5; logic 3; the whole `signoff run` within about 200 core-minutes and CI within 30 minutes on 8 cores)
are not met (signoff/pending, bench_cost and ci_time).

### The benches in short

- loop (`benches/loop.sp`, `benches/loop_post.py`): the closed loop on transistors at 4 GHz from the band and pump
  codes that the band search and the trim leave (DC levels: no logic acts in the run; at each wire load the codes
  of the model's band search on that load's block measurements, `tools/loop_presets.py`) and a preset vctl, 0.1 V
  wherever the model starts 26 ps or more from lock there (every corner at both loads now), else the end of the
  supply that starts farther; KLU at a 3 ps step to 44 ns (sized when the slowest corners first passed the lock
  tests at 43 ns; every corner at 0.15 fF now passes them at 42 ns). The trim table that sets the codes is
  generated over the five corners at both wire loads (doc/blocks.md, Trim table). locked = 1 only when, over the last 40 cycles, the error varies by under 1 ps, vctl's fitted drift is within 7 mV (1 ps of line delay at the preset bands'
  largest gain) and the samplers read the taps in order; the static error is judged by its own row,
  static_phase_error, not by the lock test.
- tuning: every band at the two ends of the pump's compliance (a clamped start, a drift check on each reading).
- model: the blocks on transistors (the pump's compliance at every code of the trim table, found by a search for
  each code's edges to 20 mV, the currents, the detector's offset and gain at the compliance's middle and its offset at a quarter and three quarters of it, the line's delay table from a clamped
  start, the line's capacitance on vctl, the supply sensitivity from 14-period stepped runs), then the model's
  bandwidth, ripple jitter and cold start.
- step: the model against the whole transistor loop on a 10 ps step of the reference; in patap the PFD's reference
  is the line's own buffered input tap, so the bench drives patap_top's pref itself (a stepped source through
  100 ohm, a kit buffer and an IP phase_buf loaded like phb0, its delay set by a short deck so that pref meets phb0
  at the lock point), the line's clock unstepped; each sign's response is its stepped run less a twin run without
  the step from the same state; every deck starts the pump's own nets at its parked operating point (the pump and
  the bias alone at the lock vctl). The model is the block measurements' own (the bandwidth rows' and the trim
  table's), with the line's gain of the decks' nine stages (the input stage lies inside their loop); the model on
  the loop's factors measured in the macro at the lock point is printed beside it, with the bandwidths at the block
  measurements, at the macro's factors and at each sign's transistor response. Each stepped run lasts until the model's response to its
  sign has fallen to 5 % of the step and 3 loop time constants have passed (about 3 / K + 6 cycles after the step,
  K the model's loop constant a cycle), from the loop and never from the row's limit: a sign still above 10 % at its
  run's end gives the lower bound that the end sets, printed as agree_pct with agree_bound = 1 and a comment line;
  signoff judges agree_pct, and the project's row model_agreement_decided (agree_bound at most 0) fails on a bound.
- mismatch: 20 fixed seeds, 15 mV on every transistor of the IP; the tap spacing at the lock point, and each seed's
  static error from the balance point of its detector and pump with vctl held, split into the line's curve (the
  nominal macro held at seven vctl) and the seed's detector, pump and filter alone driven by its own recorded edges
  (checked against closed loops of five seeds at tt and ss 100 C: doc/mismatch-static-error.md). With seeds
  undecided static_error_ps is the decided seeds' largest, a lower bound, printed with static_undecided = N,
  static_bound = 1 and a comment line saying so (no figure where no seed is decided); the bench reads no limit,
  ends 0 once the spacing is measured, and the project's row static_phase_error_mismatch_decided (static_undecided
  at most 0) fails on an undecided seed.
- ripple (`make ripple`, outside signoff; no row reads it): the loop deck with the specification's 20 mVpp 5 MHz
  ripple on the macro's supply (`tools/ripple_deck.py` writes it from `benches/loop.sp`), 260 ns, at tt and ss 0 C
  by default, and `benches/ripple_post.py`: the last tap's jitter against the clock input, fitted over one ripple
  period, against the model at the same band and code. At the 4 GHz lock points the model lies within 10 % of the
  transistors at tt and ss 0 C and reads a half and a fifth of them at the fast corners, where ff 100 C's 4.39 ps
  is over the limit on transistors; two lock points near the compliance's top run away to the pump's rail
  (doc/ripple.md; signoff/pending: supply_ripple_transistors, lock_point_room).
- logic: patap_ctrl in cocotb on Icarus against the model's cycle plant, on the typical corner's block measurements
  made in the run and the slow and fast sets of tests/cases, and its Icarus reset test. The slow and fast sets are
  recorded from an earlier run, not measured in the bench's run: the model bench's `signoff sim signoff/patap.toml
  model --corner C` on commit 28468b0, as each file's source says; the bench prints a comment line for each set that
  says so and names its run. Its cases run on the ideal plant and on the straddle plant, whose tap-4 and tap-8
  samplers decide where the transistors' do at each corner (tests/cases/sampler_thresholds.json, `make
  sampler-thresholds`): the lock test reads those two samplers as a pair that straddles the lock point, since the
  transistor loop reads the tap-8 sampler constant at lock (doc/blocks.md, Lock detection). The register port runs
  on the host's clock with a handshake to the loop's; a dead clk_div clears locked and sets clk_dead. Mutants of the
  RTL (tests/mutants/, applied to copies by tests/test_logic_mutants.py) and the logic's planted fault
  (tests/faults/search_t8_polarity.patch, a [[fault]] of signoff/patap.toml) must each fail the bench.
- flow (`benches/flow.py`, `make flow`): patap_ctrl through the kit's stock OpenROAD flow (OpenROAD-flow-scripts
  in `$FLOW_HOME`, platform asap7) by `flow/run.sh` with `flow/config.mk` and `flow/patap_ctrl.sdc`, to a routed
  block in the bench's run folder: synthesis on the slow libraries, repair at the slow and fast corners, a square
  core at 45 % utilisation. The SDC, in ps as this kit's is: clk_div at 4.8 GHz / 8 (1666.7 ps), the host's reg_clk
  at 250 MHz, the samplers' outputs, the reset and the handshake's crossings as asynchronous paths (a max delay of
  one clk_div period, no hold check; doc/blocks.md, Clocks and crossing), and the 5 % derate early and late, which
  ASAP7 has no file for. The bench counts the detailed router's violations (its report against its log) and times
  the routed block (6_final.odb and .spef) at the slow and at the fast corner, each in its own OpenROAD session with
  that corner's libraries alone, where it also measures the derate (the worst late and early paths' data delays
  with the SDC's derate and with it unset), the clock's period, the logic cells and their area. The layout's
  planted fault (tests/faults/flow_no_derate.patch, a [[fault]]: the two set_timing_derate lines left out) must
  fail the row flow_derate.

### The plots before

Two plots that `make plots` does not draw stay committed, each from the run it names:

`doc/plots/model_bw_tt.png`: the model's closed-loop bandwidth of every lock point over 3.2 to 4.8 GHz after the
trim, at tt (`benches/model.py --params` on the tt parameter file of CI's run of commit cae8cba), model.

`doc/plots/step_ss_0p665v_0c.png`: bench step at ss 0.665 V 0 C, the transistor loop's response to a 10 ps step
of the reference (each sign less its twin run) against the model's on the block measurements and on the macro's
factors, from CI's run of commit f7757fe (`benches/step.py --dir RUN_FOLDER --plot PNG`), schematic and model.
