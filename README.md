# patap: a multiphase delay-locked loop on ASAP7

patap is the clock generator of the receive side of a serial-link macro: a delay-locked loop that takes the
forwarded clock, 4 GHz (rated 3.2 to 4.8 GHz), and gives eight phases 45 degrees apart, shared by four lanes, at
transistor level on the ASAP7 predictive FinFET kit, from 0.7 V +-5 % and 0 to 100 C. Its delay line is tuned by
capacitance: each of its eight differential current-starved stages has a delay of ln2 * R_eff * C_eff, set by a
binary switched-capacitor band load and a MOS-capacitor fine tune on vctl. A static-CMOS PFD whose reset is delayed
by its own three-gate loop (an up/down overlap against a dead zone) drives a matched current-steering charge pump
with a trimmed current into a capacitor filter, a first-order loop. A replica bias sets the stages' starving; TSPC
samplers on alternate taps steer the band search and flag a false lock; a TSPC divide-by-8 clocks the control
logic (patap_ctrl, SystemVerilog: start-up, band search, pump trim, lock detection, registers). The loop is
designed with a sampled z-domain model in Python (model/). This is a pre-layout design on predictive models.

```
 ck_p/ck_n ──► input stage (dl_stage) ──► t0 ──► dl: 8 x dl_stage (differential, current-starved,
                band caps + MOS-cap fine tune) ──► t8 ──► dummy stage
                  │ phase_buf on every tap and side, every output loaded alike (20 fF + one sampler d input)
                  ├─ t0..t7 ──► ph0..ph7 / phb0..phb7 ──► the four lanes
 ref_p/ref_n ──► reference stage (dl_stage, matched) ──► ref (buffered) ─┐   t8 buffered (fb) ─┐
                      pfd ◄──────────────────────────────────────────────┘ ◄─────────────────┘ ──up/dn──► cp ──► vctl (lf) ──► every dl_stage fine tune
 rbias ──► vbn/vbp (stage starving), vbcp (pump), vmid (vctl preset)
 refs (buffered, matched) ──► clk of 4 x tspc_sampler (d = ph2 ph4 ph6 and buffered t8) ──► smp[3:0] ──► patap_ctrl
 ck_p ──► tspc_div8 ──► clk_div ──► patap_ctrl ──► band, pump trim, enables   (ck_n: div_load, the divider's
                                                                             clock-input gate, for an equal load)
```

## Results

The whole run of this state (CI's run of commit 25c3749, `bash .ci/run` on a clean clone) had not ended when this
file was written, so its table is not here yet; nor is doc/wire2x.md, which is written from that run and the doubled
run (`make wire2x-doc`). The table below is CI's run of commit 1335711, before this state's changes: the benches
loop (KLU, 3 ps, the stricter lock), tuning (two points a band from a clamped start), model (the settled delay
table and supply runs: bandwidth_low 18.18 MHz at tt and 18.32 MHz at ss 0 C in `signoff sim` on a39b01c), step
(the twin runs: model_agreement 54.3 % at tt on c68bd27) and mismatch (the loop's band, with the pump: tap_spacing
11.24 ps at tt on 92dd513), and the circuit repairs (the replicas' cscale, div_load on ck_n).

| row | limit | tt 0.70 V 25 C | ss 0.665 V 100 C | ss 0.665 V 0 C | ff 0.735 V 0 C | ff 0.735 V 100 C | source |
|---|---|---|---|---|---|---|---|
| lock_typical | >= 1 | 1 |  |  |  |  | schematic |
| lock_corners | >= 1 | 1 | 1 | 1 | 1 | 1 | schematic |
| lock_start | >= 25 ps | 44.12 | 42.33 | 44.08 | 47.27 | 45.87 | schematic |
| static_phase_error | <= 5 ps | 0.6834 | 1.37 | 0.78 | 0.412 | 2.622 | schematic |
| power | <= 5 mW | 2.422 |  |  |  |  | schematic |
| power_stretch | <= 3 mW (stretch) | 2.422 |  |  |  |  | schematic |
| range_low | <= 3.2 GHz | 1.888 | 1.241 | 1.337 | 2.833 | 2.571 | schematic |
| range_high | >= 4.8 GHz | 7.756 | 5.653 | 6.43 | 9.402 | 8.691 | schematic |
| band_overlap | >= 10 % | 53.64 | 32.95 | 39.8 | 71.09 | 72.94 | schematic |
| bandwidth_low | >= 15 MHz | 18.37 | 21.81 | 19.45 | 23.57 | 22.13 | model |
| bandwidth_high | <= 45 MHz | 32.76 | 29.49 | 30.25 | 35.32 | 38.12 | model |
| supply_ripple_jitter | <= 3 ps | 1.715 | 1.952 | 2.387 | 1.075 | 0.9104 | model |
| cold_start | <= 2 us | 0.37 | 0.37 | 0.37 | 0.37 | 0.37 | model |
| random_jitter | <= 1 ps (stretch) | none | none | none | none | none | model |
| model_agreement | <= 20 % | 20.48 | 25.1 | 26.97 | 19.02 | 23.72 | model and schematic |
| tap_spacing | <= 6 ps | 10.86 | 14.37 | 13.53 | 8.63 | 9.558 | schematic |
| mismatch_seeds | >= 20 | 20 | 20 | 20 | 20 | 20 | schematic |
| mismatch_sigma | >= 14 and <= 16 mV | 14.99 | 14.99 | 14.99 | 14.99 | 14.99 | schematic |
| logic_bench | <= 0 | 0 |  |  |  |  | model |
| logic_cases | >= 6 | 24 |  |  |  |  | model |
| logic_out_of_range | >= 1 | 1 |  |  |  |  | model |
| logic_lock_time | <= 2 us | 0.3775 |  |  |  |  | model |
| logic_reset | <= 0 | 0 |  |  |  |  | model |
| flow_drc | <= 0 | none |  |  |  |  | schematic |
| flow_setup_slow | >= 0 ns | none |  |  |  |  | schematic |
| flow_hold_slow | >= 0 ns | none |  |  |  |  | schematic |
| flow_setup_fast | >= 0 ns | none |  |  |  |  | schematic |
| flow_hold_fast | >= 0 ns | none |  |  |  |  | schematic |
| flow_derate | >= 5 % | none |  |  |  |  | schematic |
| flow_period | <= 1.6667 ns | none |  |  |  |  | schematic |

Missed, and on `signoff/pending` with their reasons: model_agreement (the step bench now takes each sign's response
less a twin run without the step, and the model's loop constant from the loop's factors measured in the macro, which
agree with the transistors' fitted constant within 3 to 5 %; what is left is the transistors' static error moving
with vctl over a step's excursion, which the model's one detector offset leaves out; three attempts recorded),
tap_spacing at every corner (three attempts recorded), static_phase_error_mismatch (its balance-point measurement,
`benches/mismatch.py --static`, is built and checked against closed loops at tt, but not yet in the sign-off run:
it failed at three corners), and the flow rows (not built). The stretch row random_jitter is not built.

The doubled-load run of this state (every bench at every corner at 0.3 fF, in parts: build/wire2x.run names
them) gave, against the limits: lock_corners missed at ff 0 C (vctl still drifting 23.6 mV at a lock point near the
top of the compliance), lock_start 22.8 ps at ss 100 C (the preset's start error, under 25 ps), bandwidth_low
15.71 MHz at tt (4.7 % of margin), model_agreement with no figure at three corners (the step bench's transistor
runs did not reach 10 %), tap_spacing 9.2 to 14.4 ps; every other row met.

Rows not met, and parts of the specification not built yet, stand in `signoff/pending` with their reasons (CI
prints that list); the rows missed after three recorded attempts have them in `doc/attempts/`. Every figure above
comes from the schematic (the leaf cells' xschem netlists with `{cwire}` on every net and junction areas on every
transistor; no layout) or from the loop model on block measurements of the schematic, as the source column says.

## What a sign-off costs

The benches' cost per corner on one core, from the runs named in doc/costs/ (machines loaded, user time): loop 8.9 to
10.8 minutes (15.9 before), tuning 5 to 7 (10 to 12), model about 15 (18), step 26 to 29 (33, two at a time), mismatch
5 to 7 with the spacing alone (about 25 with the static error's held runs, which the sign-off run leaves out), logic
about 13 (19). CI prints `signoff run`'s wall time and core-minutes (/usr/bin/time); its run of 25c3749 had not ended
when this was written.

What each bench measures for its cost, what was cut and what was tried, with the runs: doc/costs/loop.md,
tuning.md, model.md, step.md, mismatch.md. The aims (per corner on one core: loop 7 minutes, tuning 5, model 8,
step 10, mismatch 5; logic 3; the whole `signoff run` within about 200 core-minutes and CI within 30 minutes on 8
cores) are not met yet (signoff/pending, bench_cost and ci_time).

## The benches in short

- loop (`benches/loop.sp`, `benches/loop_post.py`): the closed loop on transistors at 4 GHz from the band and pump
  codes that the band search and the trim leave (DC levels: no logic acts in the run; at each wire load the codes
  of the model's band search on that load's block measurements, `tools/loop_presets.py`) and a preset vctl of
  0.1 V; KLU at a 3 ps step to 44 ns (the slowest corner first passes the lock tests at 43 ns). locked = 1 only
  when, over the last 40 cycles, the error varies by under 1 ps, the static error is within the specification's
  5 ps, vctl's fitted drift is within 7 mV (1 ps of line delay at the preset bands' largest gain) and the samplers
  read the taps in order.
- tuning: every band at the two ends of the pump's compliance (a clamped start, a drift check on each reading).
- model: the blocks on transistors (the pump's compliance at every code of the trim table, the currents, the
  detector's offset and gain, the line's delay table from a clamped start, the line's capacitance on vctl, the
  supply sensitivity from 14-period stepped runs), then the model's bandwidth, ripple jitter and cold start.
- step: the model against the whole transistor loop on a 10 ps step of the reference; each sign's response is its
  stepped run less a twin run without the step from the same state, and the model's loop constant comes from the
  loop's factors measured in the macro at the lock point.
- mismatch: 20 fixed seeds, 15 mV on every transistor of the IP; the tap spacing at the lock point, and each seed's
  static error from the balance point of its detector and pump with vctl held (checked against closed loops:
  doc/mismatch-static-error.md).
- logic: patap_ctrl in cocotb on Icarus against the model, on the typical corner's block measurements made in the
  run and the slow and fast sets of tests/cases, and its Icarus reset test.

![lock transient at the typical corner: phase error and vctl](doc/plots/lock_tt.png)

`doc/plots/lock_tt.png`: the typical loop run of CI's run of commit 1335711 (`benches/loop_post.py --plot` on its run folder; `make loop` makes it anew), schematic.

![line delay at the ends of the compliance, every band](doc/plots/tuning.png)

`doc/plots/tuning.png`: bench tuning's delay tables as it measured before (four points a band) at tt and the
slowest- and fastest-tuning corners, from CI's run of commit 1335711 (`benches/tuning_plot.py`, as `make plots` calls it), schematic.

![loop bandwidth against the input rate after the trim, tt](doc/plots/model_bw_tt.png)

`doc/plots/model_bw_tt.png`: the model's closed-loop bandwidth of every lock point over 3.2 to 4.8 GHz after the
trim, at tt (`benches/model.py --params` on the tt parameter file of CI's run of commit 1335711), model.

![10 ps reference step: transistors and model](doc/plots/step_tt.png)

`doc/plots/step_tt.png`: bench step at tt as it measured before the twin runs (each sign's response from its own
baseline), the transistor loop's error after a 10 ps step of the reference against the model's, from CI's run of
commit 1335711 (`benches/step.py --plot`, as
`make plots` calls it), schematic and model.

## Set-up on a fresh machine

The machine needs ngspice (45, with OSDI), xschem, Icarus Verilog, Verilator, the ASAP7 kit under `$PDK_ROOT`, and
**`signoff`**, the sign-off command that judges the project (`signoff help`). Its last line is the verdict: only
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all that failed stands in `signoff/pending`.

The main job, the closed loop at the typical corner (it also writes `doc/plots/lock_tt.png`):

    make loop

The tests (the command that `.ci/run` calls, beside `signoff run`):

    make test

Both make `build/venv` with the Python packages of `requirements.txt` first. CI is `bash .ci/run`. `make help` lists
a target for each step: one bench at one corner (`make tuning CORNER=ss_0p665v_100c`, and model, step, mismatch),
the logic's bench (`make logic`), every bench at every corner (`make signoff`), every bench at every corner with
doubled wire loads (`make wire2x`, then `make wire2x-doc RUN_AS=...`), the closed-loop check of mismatch seeds
(`make mismatch-loop`), the plots (`make plots`).

## Where things are

| folder | what |
|---|---|
| `cells/` | leaf cells: xschem schematics drawn with wires (`CELL.sch`, the source) and the netlists that xschem writes from them (`CELL.spice`, `make netlists`) |
| `sym/` | the xschem symbols of the kit's BSIM-CMG transistors; their netlist format gives every device its junction areas by one per-fin rule (doc/blocks.md) |
| `spice/` | the levels above, hand-written SPICE: `dl`, `patap_top`, `patap` |
| `benches/` | the benches: the loop deck and its post script, the command benches tuning, model, step, mismatch, logic, and the plot scripts |
| `meas/` | the measurement code of the benches (deck runner, edges, lock figures, line sweeps, pump and detector, supply, mismatch, step) |
| `model/` | the sampled z-domain loop model: parameters, H(z) and bandwidth, the cycle plant, the sequencer, the trim generator |
| `rtl/` | patap_ctrl in SystemVerilog, one module a file, and the trim table `icp_trim.memh` (generated by `python3 -m model.trim`) |
| `signoff/` | `patap.toml` (the configuration), `patap.limits.toml` (the locked limits, an equal copy), `pending` |
| `doc/` | `blocks.md` (blocks, ports, the samplers' table, the register map), `wire2x.md` (generated: every margin at both wire loads), `costs/` (what each bench costs and what was cut, with the runs), `mismatch-static-error.md`, `failures/` (design failures: cause and fix), `attempts/`, `plots/` |
| `tests/` | the project's tests; `tests/logic/` the cocotb bench and the Icarus reset test; `tests/cases/` inputs that the project writes (the five corners' parameter sets that the trim table is generated from and the logic bench uses, with the runs that made them; `tests/cases/wire2x/` the same sets at doubled wire loads, which the loop bench's presets at 0.3 fF come from) |
| `tools/` | `results_table.py` (the table above, from a run's spec/values.csv), `wire2x_table.py` (doc/wire2x.md: every row at both wire loads, from two runs), `wire2x_decks.py` (checks that every deck of a doubled run carried cwire = 0.3 fF), `loop_presets.py` (the loop bench's preset codes from a corner's block measurements), `run_costs.py` (each run's time in a signoff run folder) |
