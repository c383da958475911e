# patap: a multiphase delay-locked loop on ASAP7

patap is the clock generator of the receive side of a serial-link macro: a delay-locked loop that takes the
forwarded clock, 4 GHz (rated 3.2 to 4.8 GHz), and gives eight phases 45 degrees apart, shared by four lanes, at
transistor level on the ASAP7 predictive FinFET kit, from 0.7 V +-5 % and 0 to 100 C. Its delay line is tuned by
capacitance: each of its eight differential current-starved stages has a delay of ln2 * R_eff * C_eff, set by a
binary switched-capacitor band load and a MOS-capacitor fine tune on vctl. A static-CMOS PFD whose reset is delayed
by its own three-gate loop (an up/down overlap against a dead zone) drives a matched current-steering charge pump
with a trimmed current into a capacitor filter, a first-order loop. A replica bias sets the stages' starving; TSPC
samplers on alternate taps steer the band search and flag a false lock; a TSPC divide-by-8 clocks the control
logic (patap_ctrl, SystemVerilog: start-up, band search, pump trim, lock detection, registers on the host's clock). The loop is
designed with a sampled z-domain model in Python (model/). This is a pre-layout design on predictive models.

```
 ck_p/ck_n ──► input stage (dl_stage) ──► t0 ──► dl: 8 x dl_stage (differential, current-starved,
                band caps + MOS-cap fine tune) ──► t8 ──► dummy stage
                  │ phase_buf on every tap and side, every output loaded alike (20 fF + one sampler d input)
                  ├─ t0..t7 ──► ph0..ph7 / phb0..phb7 ──► the four lanes
                  t0 buffered (phb0) = the PFD's reference ─┐   t8 buffered (fb) ─┐
                      pfd ◄─────────────────────────────────┘ ◄─────────────────┘ ──up/dn──► cp ──► vctl (lf) ──► every dl_stage fine tune
 rbias ──► vbn/vbp (stage starving), vbcp (pump), vmid (vctl preset)
 ref_p/ref_n (= ck_p/ck_n) ──► reference stage (dl_stage, matched) ──► refs (buffered) ──► clk of 4 x tspc_sampler
                (d = ph2 ph4 ph6 and buffered t8) ──► smp[3:0] ──► patap_ctrl
 ck_p ──► tspc_div8 ──► clk_div ──► patap_ctrl ──► band, pump trim, enables   (ck_n: div_load, the divider's
                                                                             clock-input gate, for an equal load)
```

The PFD compares phb0 with fb, the two nodes whose spacing the row static_phase_error measures (patap ties
patap_top's PFD reference port pref to phb0): no device outside the loop stands between the detector's zero and
the row's. The reference stage feeds only the samplers, which need a coarse edge.

## Results

Made by CI's run of commit 1ac46a4 (`bash .ci/run` on a clean clone with ../shared beside it and an empty HOME, 8 cores: `signoff run signoff/patap.toml -j 8`); written by tools/results_table.py from its spec/values.csv. Every
row at both wire loads, its margin at each and the change: [doc/wire2x.md](doc/wire2x.md) (generated, from CI's run
of 6059897 and the doubled run of its circuits: the loop bench's ff 100 C preset has since moved to band 9 / code 7,
so its figures there at 0.15 fF are this table's: lock_start 43.8 ps, was 58.74; static_phase_error 2.565 ps, was
1.615; and the doubled run's presets at ss 0 C and ff 0 C have moved too, not run since).

| row | limit | tt 0.70 V 25 C | ss 0.665 V 100 C | ss 0.665 V 0 C | ff 0.735 V 0 C | ff 0.735 V 100 C | source |
| lock_typical | >= 1 | 1 |  |  |  |  | schematic |
| lock_corners | >= 1 | 1 | 1 | 1 | 1 | 1 | schematic |
| lock_start | >= 25 ps | 43.12 | 42.41 | 44.31 | 47 | 43.8 | schematic |
| static_phase_error | <= 5 ps | 0.0067 | 2.845 | 1.874 | 2.102 | 2.565 | schematic |
| power | <= 5 mW | 2.352 |  |  |  |  | schematic |
| power_stretch | <= 3 mW (stretch) | 2.352 |  |  |  |  | schematic |
| range_low | <= 3.2 GHz | 1.874 | 1.233 | 1.326 | 2.842 | 2.591 | schematic |
| range_high | >= 4.8 GHz | 8.268 | 5.985 | 6.789 | 10.17 | 9.398 | schematic |
| band_overlap | >= 10 % | 54.52 | 35.84 | 43.44 | 71.86 | 71.49 | schematic |
| bandwidth_low | >= 15 MHz | 17.6 | 21.02 | 17.51 | 21.68 | 20.69 | model |
| bandwidth_high | <= 45 MHz | 32.94 | 35.38 | 33.51 | 35.13 | 36.62 | model |
| supply_ripple_jitter | <= 3 ps | 2.004 | 1.902 | 2.579 | 1.139 | 1.056 | model |
| cold_start | <= 2 us | 0.375 | 0.375 | 0.375 | 0.375 | 0.375 | model |
| random_jitter | <= 1 ps (stretch) | none | none | none | none | none | model |
| model_agreement | <= 20 % | 33.84 | 27.75 | 31.14 | 41.74 | 36.01 | model and schematic |
| tap_spacing | <= 6 ps | 11.24 | 13.69 | 12.98 | 11.98 | 9.869 | schematic |
| static_phase_error_mismatch | <= 5 ps | 56.85 | 53.79 | 66.8 | 63.83 | 62.53 | schematic |
| mismatch_seeds | >= 20 | 20 | 20 | 20 | 20 | 20 | schematic |
| mismatch_sigma | >= 14 and <= 16 mV | 15.03 | 15.03 | 15.03 | 15.03 | 15.03 | schematic |
| logic_bench | <= 0 | 0 |  |  |  |  | model |
| logic_cases | >= 6 | 56 |  |  |  |  | model |
| logic_out_of_range | >= 1 | 1 |  |  |  |  | model |
| logic_lock_time | <= 2 us | 0.4275 |  |  |  |  | model |
| logic_reset | <= 0 | 0 |  |  |  |  | model |
| flow_drc | <= 0 | 0 |  |  |  |  | layout |
| flow_setup_slow | >= 0 ns | 0.7876 |  |  |  |  | layout |
| flow_hold_slow | >= 0 ns | 0.0831 |  |  |  |  | layout |
| flow_setup_fast | >= 0 ns | 1.093 |  |  |  |  | layout |
| flow_hold_fast | >= 0 ns | 0.0385 |  |  |  |  | layout |
| flow_derate | >= 5 % | 5 |  |  |  |  | layout |
| flow_period | <= 1.6667 ns | 1.6667 |  |  |  |  | layout |
| model_agreement_decided | <= 0 (project's row) | 1 | 0 | 1 | 0 | 1 | model and schematic |
| static_phase_error_mismatch_decided | <= 0 (project's row) | 0 | 0 | 0 | 0 | 0 | schematic |

Missed, and on `signoff/pending` with their reasons: model_agreement at every corner (lower bounds at tt, ss 0 C
and ff 100 C, agree_bound = 1; what is left is the transistors' static error moving with vctl, which the model's one
detector offset leaves out; three attempts recorded), tap_spacing at every corner (three attempts recorded),
static_phase_error_mismatch at every corner (53.8 to 66.8 ps, every seed decided, set by the pump's offsets; three
pump attempts at block level recorded, none in the cells; closed loops of three seeds at tt, ss 0 C and ff 0 C agree
with the bench within 0.26, 0.32 and 0.86 ps: doc/mismatch-static-error.md). The stretch row random_jitter is not
built. The project's row model_agreement_decided fails where model_agreement's
figure is a lower bound.

The row supply_ripple_jitter is met on the model at every corner, but transistor ripple runs confirm the model only
at tt and ss 0 C (within 10 %): at ff 100 C the closed loop on transistors gives 4.39 ps against the model's 0.79 ps
and the limit's 3 ps, because the model's formula leaves out the detector's offset against vctl and the input
stage on vctl; and the cold starts' lock points at tt 3.2 GHz and ss 100 C 4.4 GHz, which the model puts 18 and
2 mV under the pump's compliance top, run away to the pump's rail on transistors under the ripple (doc/ripple.md;
signoff/pending: supply_ripple_transistors, lock_point_room).

With every wire load doubled (doc/wire2x.md, from CI's run of 6059897 and the doubled run of the same circuits in two
parts, every bench in it): lock_corners fails at ss 0.665 V 100 C and ss 0.665 V 0 C, where the lock points lie at
0.42 to 0.46 V and the pump's dum follower's offset weakens the restoring force, so the runs have not settled by
44 ns (doc/failures/wire2x-ss100c-lock-after-refpath.md, wire2x-ss0c-lock-near-follower-offset.md; four attempts
at the follower recorded, doc/attempts/lock_corners_wire2x-1.md .. -4.md); the mismatch bench leaves one or two
seeds undecided at tt, ff 0 C and ff 100 C there (static_phase_error_mismatch_decided). The other rows' margins at
both loads are in that file.

The flow's rows are met on the control logic's routed block (source 'layout': the kit's stock OpenROAD flow,
timed on the kit's slow and fast logic libraries with the extracted wires and the 5 % derate; doc/blocks.md,
Layout), the least margin the fast corner's hold slack, 38.5 ps.

Rows not met, and parts of the specification not built yet, stand in `signoff/pending` with their reasons (CI
prints that list); the rows missed after three recorded attempts have them in `doc/attempts/`. Every figure above
comes from the schematic (the leaf cells' xschem netlists with `{cwire}` on every net and junction areas on every
transistor; no layout) or from the loop model on block measurements of the schematic, as the source column says.

## What a sign-off costs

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

## The benches in short

- loop (`benches/loop.sp`, `benches/loop_post.py`): the closed loop on transistors at 4 GHz from the band and pump
  codes that the band search and the trim leave (DC levels: no logic acts in the run; at each wire load the codes
  of the model's band search on that load's block measurements, `tools/loop_presets.py`) and a preset vctl, 0.1 V
  wherever the model starts 26 ps or more from lock there (every corner at both loads now), else the end of the
  supply that starts farther; KLU at a 3 ps step to 44 ns (sized when the slowest corners first passed the lock
  tests at 43 ns; every corner at 0.15 fF now passes them at 42 ns). The trim table that sets the codes is
  generated over the five corners at both wire loads (doc/blocks.md, Trim table). locked = 1 only when, over the last 40 cycles, the error varies by under 1 ps, the static error is
  within the specification's 5 ps, vctl's fitted drift is within 7 mV (1 ps of line delay at the preset bands'
  largest gain) and the samplers read the taps in order.
- tuning: every band at the two ends of the pump's compliance (a clamped start, a drift check on each reading).
- model: the blocks on transistors (the pump's compliance at every code of the trim table, found by a search for
  each code's edges to 20 mV, the currents, the detector's offset and gain, the line's delay table from a clamped
  start, the line's capacitance on vctl, the supply sensitivity from 14-period stepped runs), then the model's
  bandwidth, ripple jitter and cold start.
- step: the model against the whole transistor loop on a 10 ps step of the reference; in patap the PFD's reference
  is the line's own buffered input tap, so the bench drives patap_top's pref itself (a stepped source through
  100 ohm, a kit buffer and an IP phase_buf loaded like phb0, its delay set by a short deck so that pref meets phb0
  at the lock point), the line's clock unstepped; each sign's response is its stepped run less a twin run without
  the step from the same state, and the model's loop constant comes from the loop's factors measured in the macro
  at the lock point (with the input stage inside the loop there). Each stepped run lasts until the model's response to its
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

![lock transient at the typical corner: phase error and vctl](doc/plots/lock_tt.png)

`doc/plots/lock_tt.png`: the typical loop run of CI's run of commit cae8cba (`benches/loop_post.py --plot` on its run folder; `make loop` makes it anew), schematic.

![line delay at the ends of the compliance, every band](doc/plots/tuning.png)

`doc/plots/tuning.png`: bench tuning's delays at the two ends of the pump's compliance (the points that it
measures, joined by dotted lines) at tt and the slowest- and fastest-tuning corners, from CI's run of commit
cae8cba (`benches/tuning_plot.py`, as `make plots` calls it), schematic.

![loop bandwidth against the input rate after the trim, tt](doc/plots/model_bw_tt.png)

`doc/plots/model_bw_tt.png`: the model's closed-loop bandwidth of every lock point over 3.2 to 4.8 GHz after the
trim, at tt (`benches/model.py --params` on the tt parameter file of CI's run of commit cae8cba), model.

![10 ps reference step: transistors and model](doc/plots/step_tt.png)
![10 ps reference step at ss 0.665 V 0 C](doc/plots/step_ss_0p665v_0c.png)

`doc/plots/step_tt.png` and `doc/plots/step_ss_0p665v_0c.png`: bench step at tt and at ss 0.665 V 0 C, the
transistor loop's response to a 10 ps step of the reference (each sign less its twin run) against the model's, from
CI's run of commit cae8cba (`benches/step.py --dir RUN_FOLDER --plot PNG`; `make plots` draws the tt one),
schematic and model.

![the control logic's routed block](doc/plots/ctrl_layout.png)

`doc/plots/ctrl_layout.png`: patap_ctrl routed by the kit's stock OpenROAD flow (flow/run.sh), metal 1 to 7 and
their vias, drawn by tools/layout_plot.py from the flow's 6_final.gds; the committed file is from flow/run.sh on
commit 6cbfb80 and byte for byte the drawing of CI's run of commit 1ac46a4 (`make plots` draws it from a whole
run's folder), layout.

## Set-up on a fresh machine

The machine needs ngspice (45, with OSDI), xschem, Icarus Verilog, Verilator, Yosys, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME` (platform asap7) and KLayout (the flow streams the GDS with it; `make
plots` draws the layout with the klayout module of `$PYTHON_EXE`), the ASAP7 kit under `$PDK_ROOT`, and
**`signoff`**, the sign-off command that judges the project (`signoff help`). Its last line is the verdict: only
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all that failed stands in `signoff/pending`.

The main job, the closed loop at the typical corner (it also writes `doc/plots/lock_tt.png`):

    make loop

The tests (the command that `.ci/run` calls, beside `signoff run`):

    make test

Both make `build/venv` with the Python packages of `requirements.txt` first. CI is `bash .ci/run`: it installs the Debian packages that it uses (make, rsync, git, time, python3, python3-venv; as root, or through sudo) before it checks for every tool. `make help` lists
a target for each step: one bench at one corner (`make tuning CORNER=ss_0p665v_100c`, and model, step, mismatch),
the logic's bench (`make logic`), the logic's flow and its timing (`make flow`), the loop from another band and preset with its samplers' crossings (`make loop-point`),
the samplers' thresholds at every corner (`make sampler-thresholds`), the trim ROM (`make trim-rom`), every bench at every corner (`make signoff`), every bench at every corner with
doubled wire loads (`make wire2x`, then `make wire2x-doc RUN_AS=...`), the closed-loop check of mismatch seeds
(`make mismatch-loop`), the supply ripple on transistors against the model (`make ripple`, `make ripple-point`,
`make ripple-blocks`), the bias's own bench (`make rbias`), the plots (`make plots`).

## Where things are

| folder | what |
|---|---|
| `cells/` | leaf cells: xschem schematics drawn with wires (`CELL.sch`, the source) and the netlists that xschem writes from them (`CELL.spice`, `make netlists`) |
| `sym/` | the xschem symbols of the kit's BSIM-CMG transistors; their netlist format gives every device its junction areas by one per-fin rule (doc/blocks.md) |
| `spice/` | the levels above, hand-written SPICE: `dl`, `patap_top`, `patap` |
| `benches/` | the benches: the loop deck and its post script, the command benches tuning, model, step, mismatch, logic, flow (with its OpenROAD timing script `flow_sta.tcl`), and the plot scripts |
| `meas/` | the measurement code of the benches (deck runner, edges, lock figures, line sweeps, pump and detector, supply, mismatch, step) |
| `model/` | the sampled z-domain loop model: parameters, H(z) and bandwidth, the cycle plant, the sequencer, the trim generator |
| `flow/` | the control logic's layout: `config.mk` and `patap_ctrl.sdc` for the kit's stock OpenROAD flow, and `run.sh`, which runs it |
| `rtl/` | patap_ctrl in SystemVerilog, one module a file, the trim table `icp_trim.memh` (generated by `python3 -m model.trim`) and its constant ROM `patap_icp_trim.sv` (generated from it by `tools/trim_rom.py`, `make trim-rom`) |
| `signoff/` | `patap.toml` (the configuration), `patap.limits.toml` (the locked limits, an equal copy), `pending` |
| `doc/` | `blocks.md` (blocks, ports, the samplers' table, the register map), `wire2x.md` (generated: every margin at both wire loads), `costs/` (what each bench costs and what was cut, with the runs), `mismatch-static-error.md`, `ripple.md` (the supply ripple on transistors against the model), `rbias.md` (the bias's own measurements), `failures/` (design failures: cause and fix), `attempts/`, `plots/` |
| `tests/` | the project's tests; `tests/logic/` the cocotb bench, the Icarus reset test and the directed RTL benches of the lock detection and the register crossing; `tests/mutants/` and `tests/faults/` deliberate test bugs (patches applied to copies); `tests/cases/` inputs that the project writes (the five corners' parameter sets that the trim table is generated from and the logic bench uses, with the runs that made them; `sampler_thresholds.json`, where the transistors' tap-4 and tap-8 samplers decide at each corner, generated by `tools/sampler_thresholds.py`; `tests/cases/wire2x/` the same sets at doubled wire loads, which the loop bench's presets at 0.3 fF come from; the loop post script's .params files and its two long tables, generated by `tests/cases/make_loop_cases.py`; `tests/cases/flow/` the flow bench's router reports and logs, written to known counts, and a hand-written gate netlist with its SDCs) |
| `tools/` | `results_table.py` (the table above, from a run's spec/values.csv), `wire2x_table.py` (doc/wire2x.md: every row at both wire loads, from two runs), `wire2x_decks.py` (checks that every deck of a doubled run carried cwire = 0.3 fF), `loop_presets.py` (the loop bench's preset codes from a corner's block measurements), `run_costs.py` (each run's time in a signoff run folder), `sampler_crossings.py` and `sampler_thresholds.py` (where a loop run's samplers change against its phase error; the logic bench's straddle from them), `trim_rom.py` (the trim ROM from the table), `layout_plot.py` (the routed block's GDS drawn to a PNG) |
