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

Made by `bash .ci/run` (signoff run signoff/patap.toml -j 8) on a clean clone of commit 1335711; written by tools/results_table.py from its spec/values.csv.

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

Every built row has a figure at every corner it is judged at. Missed, and on `signoff/pending` with their reasons:
model_agreement at every corner but ff 0 C (20.5 % at tt, 25.1 % at ss 100 C, 27.0 % at ss 0 C, 23.7 % at ff 100 C;
19.0 % at ff 0 C; three attempts recorded: the transistors' static error moves by up to about 1 ps, a tenth of the step,
over a step's vctl excursion, which the model's one detector offset leaves out; the pair's antisymmetric response,
where that cancels, agrees with H(z) within 2 to 12 %), tap_spacing at every corner (three attempts recorded), and
the flow rows (not built). The stretch row random_jitter is not built. At tt model_agreement stood at 18.9 % in
CI's run of 78f52fa, on the pump of 8-fin units at code 10, and stands at 20.5 % here on the 12-fin units at code 6.
supply_ripple_jitter, missed at ss 0 C before (3.09 ps), is met at every corner: the pump's units are 1.5 times
larger and the trim judges each code within its own compliance (doc/attempts/supply_ripple_jitter-3.md).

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
0.43 against 0.42 ps, fitted loop gain 0.0393 at both; `signoff sim` of the deck and of a copy at 1 ps on the
working tree of 07:03 UTC just before commit 80c354b); a
`sampler_load` cell (a sampler's d-input stage alone, 3 devices) in place of a whole dummy sampler on the 15
unsampled phases; 44 ns, which holds the slowest corner's lock transient (ss 0 C, a loop gain near 0.03 a cycle,
from about 40 ps of start error; settled at 30.5 ns in CI's run of 1335711) and its 40-cycle window. One run took
13 to 15 minutes on one core (`signoff sim signoff/patap.toml loop --corner C` on the working tree of commit
9b5e88f, a shared machine; 15.9 minutes at ff 0 C on the working tree before commit 1335711, seven runs at once)
and 15 to 17 minutes in CI's run of 1335711 (eight runs at once): over the aim of 8 minutes. The presets (band /
pump code: tt 6 / 8, ss 100 C 2 / 11, ss 0 C 3 / 10, ff 0 C 11 / 9, ff 100 C 9 / 7) are where the model's band
search ends at 4 GHz on the corner's block measurements (tests/cases/params_CORNER.json) and the trim table's code
for that band at 4 GHz's rate code.

![lock transient at the typical corner: phase error and vctl](doc/plots/lock_tt.png)

`doc/plots/lock_tt.png`: the typical loop run of CI's run of commit 1335711 (`benches/loop_post.py --plot` on its run folder; `make loop` makes it anew), schematic.
![line delay against vctl, every band](doc/plots/tuning.png)

`doc/plots/tuning.png`: bench tuning's delay tables at tt and the slowest- and fastest-tuning corners, from CI's run of
commit 1335711 (`benches/tuning_plot.py`, as `make plots` calls it), schematic.
![loop bandwidth against the input rate after the trim, tt](doc/plots/model_bw_tt.png)

`doc/plots/model_bw_tt.png`: the model's closed-loop bandwidth of every lock point over 3.2 to 4.8 GHz after the
trim, at tt (`benches/model.py --params` on the tt parameter file of CI's run of commit 1335711), model.
![10 ps reference step: transistors and model](doc/plots/step_tt.png)

`doc/plots/step_tt.png`: bench step at tt, the transistor loop's error after a 10 ps step of the reference against
the model's, from CI's run of commit 1335711 (`benches/step.py --plot`, as `make plots` calls it), schematic and model.

CI's run of this state (`bash .ci/run` on a clean clone with ../shared beside it and an empty HOME, 8 cores, commit
1335711) took 72.6 minutes and ended in SIGNOFF OPEN (all that failed stands on the pending list); the project's
tests: 425 passed. The sum of its runs' times was about 437 minutes of one core (the processes' user time).
signoff starts the benches in the order of their first rows: the five loop runs and tuning first (15 to 17 and 8 to
11 minutes), then the model bench (21 to 25 minutes with the machine full), the step bench (19 to 25 minutes, its
two preset decks and then its two step decks two at a time), mismatch (6 to 7) and last the logic bench (19
minutes, the typical corner's whole block measurements and the cocotb bench), which started 44 minutes into the run
and ended it. The aim of 30 minutes is not met (signoff/pending, row ci_time); CI's run of 78f52fa took 60.5
minutes with the step bench's decks one at a time. CI's run of commit d403699 (only cp's comment and these docs
changed after 1335711) gave the same table, SIGNOFF OPEN and 425 tests passed, in 81.3 minutes (about 444 minutes of
one core; its logic bench started later still).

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
