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
 ck_p ──► tspc_div8 ──► clk_div ──► patap_ctrl ──► band, pump trim, enables
```

## Results

Made by `bash .ci/run` (signoff run signoff/patap.toml -j 8) on a clean clone of commit d89bc40; written by tools/results_table.py from its spec/values.csv.

| row | limit | tt 0.70 V 25 C | ss 0.665 V 100 C | ss 0.665 V 0 C | ff 0.735 V 0 C | ff 0.735 V 100 C | source |
|---|---|---|---|---|---|---|---|
| lock_typical | >= 1 | 1 |  |  |  |  | schematic |
| lock_corners | >= 1 | 1 | 1 | 1 | 1 | 1 | schematic |
| lock_start | >= 25 ps | 35.85 | 43.69 | 27.42 | 36.65 | 48.18 | schematic |
| static_phase_error | <= 5 ps | 0.4698 | 0.5134 | 0.8243 | 1.419 | 1.455 | schematic |
| power | <= 5 mW | 2.348 |  |  |  |  | schematic |
| power_stretch | <= 3 mW (stretch) | 2.348 |  |  |  |  | schematic |
| range_low | <= 3.2 GHz | 1.907 | 1.245 | 1.337 | 2.825 | 2.564 | schematic |
| range_high | >= 4.8 GHz | 7.791 | 5.919 | 6.492 | 9.329 | 8.498 | schematic |
| band_overlap | >= 10 % | 48.32 | 38.28 | 40.26 | 70.81 | 71.64 | schematic |
| bandwidth_low | >= 15 MHz | none | none | none | none | none | model |
| bandwidth_high | <= 45 MHz | none | none | none | none | none | model |
| supply_ripple_jitter | <= 3 ps | none | none | none | none | none | model |
| cold_start | <= 2 us | none | none | none | none | none | model |
| random_jitter | <= 1 ps (stretch) | none | none | none | none | none | model |
| model_agreement | <= 20 % | none | none | none | none | none | model and schematic |
| tap_spacing | <= 6 ps | none | none | none | none | none | schematic |
| mismatch_seeds | >= 20 | none | none | none | none | none | schematic |
| mismatch_sigma | >= 14 and <= 16 mV | none | none | none | none | none | schematic |
| logic_bench | <= 0 | 1 |  |  |  |  | model |
| logic_cases | >= 6 | 16 |  |  |  |  | model |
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

Where a row shows none at every corner, one of its corners gave no value (the bench stopped there), and signoff
leaves the whole row out of values.csv; the corners that did give one, read from the same run's bench logs
(spec/BENCH/CORNER/command.log), tt / ss 100 C / ss 0 C / ff 0 C / ff 100 C, "-" for the corner that gave none:
bandwidth_low 14.77 / 13.05 / - / 19.53 / 21.62 MHz and bandwidth_high 33.07 / 26.06 / - / 50.04 / 59.93 MHz
(model); supply_ripple_jitter 2.32 / 2.70 / - / 1.32 / 1.04 ps (model); cold_start 0.370 / 0.506 / - / failed
(printed 5 us: the search reports 3.2 GHz too low) / 0.370 us (model); model_agreement 63.7 / - / - / 41.5 / 71.8 %
(model and schematic); tap_spacing - / 14.38 / 13.53 / 8.63 / 9.55 ps, mismatch_seeds - / 20 / 20 / 20 / 20,
mismatch_sigma - / 14.99 / 14.99 / 14.99 / 14.99 mV (schematic). The model bench stopped at ss 0 C in its
pump-current deck ('timestep too small'), the step bench at ss 100 C on a reference edge ('a ref spacing of
234.33 ps away from the step') and at ss 0 C in the same block measurement, the mismatch bench at tt at its third
seed (no rising edge on the buffered input tap in its window). The stretch row random_jitter is not built.

Rows not met, and parts of the specification not built yet, stand in `signoff/pending` with their reasons (CI
prints that list); the rows missed after three recorded attempts have them in `doc/attempts/`. Every figure above
comes from the schematic (the leaf cells' xschem netlists with `{cwire}` on every net and junction areas on every
transistor; no layout) or from the loop model on block measurements of the schematic, as the source column says.

The loop bench (`benches/loop.sp`, `benches/loop_post.py`) starts from the band and pump codes that the band search
and the trim leave at 4 GHz (DC levels: no logic acts in the run) and a preset vctl of 0.1 V, below every preset
band's lock point, with the pump's px, ny and dum started at vctl too (the run skips the operating point, and
without that their junctions took half the preset from the smaller filter: doc/failures/loop-bench-preset-sharing.md);
it releases the pump at 2.3 ns and runs to 44 ns at a 2 ps time step. What was chosen for its cost: the 2 ps step
(at tt, with an earlier PFD and pump: static error 0.078 ps at 2 ps against 0.056 ps at 1 ps, error variation
0.43 against 0.42 ps, fitted loop gain 0.0393 at both; `signoff sim` of the deck and of a copy at 1 ps); a
`sampler_load` cell (a sampler's d-input stage alone, 3 devices) in place of a whole dummy sampler on the 15
unsampled phases; 44 ns, which holds the slowest corner's lock transient (ss 0 C, a loop gain near 0.03 a cycle,
from about 40 ps of start error) and its 40-cycle window. One run took 13 to 15 minutes on one core in the
development runs on a shared machine: over the aim of 8 minutes. The presets (band / pump code: tt 6 / 12, ss 100 C
2 / 15, ss 0 C 3 / 15, ff 0 C 11 / 14, ff 100 C 9 / 11) are where the model's band search ends at 4 GHz on the
corner's block measurements (tests/cases/params_CORNER.json) and the trim table's code for that band at 4 GHz's
rate code.

![lock transient at the typical corner: phase error and vctl](doc/plots/lock_tt.png)

`doc/plots/lock_tt.png`: the typical loop run of CI's run of commit d89bc40 (`benches/loop_post.py --plot` on its run folder; `make loop` makes it anew), schematic.
![line delay against vctl, every band](doc/plots/tuning.png)

`doc/plots/tuning.png`: bench tuning's delay tables at tt and the slowest- and fastest-tuning corners, from CI's run of
commit d89bc40 (`benches/tuning_plot.py`, as `make plots` calls it), schematic.
![loop bandwidth against the input rate after the trim, tt](doc/plots/model_bw_tt.png)

`doc/plots/model_bw_tt.png`: the model's closed-loop bandwidth of every lock point over 3.2 to 4.8 GHz after the
trim, at tt (`benches/model.py --params` on the tt parameter file of CI's run), model.
![10 ps reference step: transistors and model](doc/plots/step_tt.png)

`doc/plots/step_tt.png`: bench step at tt, the transistor loop's error after a 10 ps step of the reference against
the model's, from CI's run of commit d89bc40 (`benches/step.py --plot`, as `make plots` calls it), schematic and model.

CI's run of this state (`bash .ci/run` on a clean clone with ../shared beside it and an empty HOME, 8 cores, commit
d89bc40) took 57 minutes (signoff run 54.4 minutes; the project's tests 36 s) and ended in SIGNOFF FAIL only because the
pending list of that commit lacked the rows supply_ripple_jitter, mismatch_seeds and mismatch_sigma, which its run
showed unmeasured at one corner each (they are on the list since); the aim of 30 minutes is not met (signoff/pending, row ci_time): the model bench's block
measurements take 12 to 20 minutes a corner and the step bench repeats them before its transistor loop, and the
mismatch bench takes 10 to 13 minutes a corner. The sum of its 26 runs' times was about 370 minutes of one core (the longest, a step run, 31 minutes).

## Set-up on a fresh machine

The machine needs ngspice (45, with OSDI), xschem, Icarus Verilog, Verilator, the ASAP7 kit under `$PDK_ROOT`, and
**`signoff`**, the sign-off command that judges the project (`signoff help`). Its last line is the verdict: only
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all that failed stands in `signoff/pending`.

The main job, the closed loop at the typical corner (it also writes `doc/plots/lock_tt.png`):

    make loop

The tests (the command that `.ci/run` calls after `signoff run`):

    make test

Both make `build/venv` with the Python packages of `requirements.txt` first. CI is `bash .ci/run`. `make help` lists
a target for each step: one bench at one corner (`make tuning CORNER=ss_0p665v_100c`, and model, step, mismatch),
the logic's bench (`make logic`), every bench at every corner (`make signoff`), the plots (`make plots`).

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
| `doc/` | `blocks.md` (blocks, ports, the samplers' table, the register map), `failures/` (design failures: cause and fix), `attempts/`, `plots/` |
| `tests/` | the project's tests; `tests/logic/` the cocotb bench and the Icarus reset test; `tests/cases/` inputs that the project writes (the five corners' parameter sets that the trim table is generated from and the logic bench uses, with the runs that made them) |
| `tools/` | `results_table.py`, which writes the table above from a run's spec/values.csv |
