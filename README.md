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

RESULTS_TABLE

Rows not met, and parts of the specification not built yet, stand in `signoff/pending` with their reasons (CI
prints that list); the rows missed after three recorded attempts have them in `doc/attempts/`. Every figure above
comes from the schematic (the leaf cells' xschem netlists with `{cwire}` on every net and junction areas on every
transistor; no layout) or from the loop model on block measurements of the schematic, as the source column says.

The loop bench (`benches/loop.sp`, `benches/loop_post.py`) starts from the band and pump codes that the band search
and the trim leave at 4 GHz (DC levels: no logic acts in the run) and a preset vctl away from lock, releases the
pump at 2.3 ns and runs to 40 ns at a 2 ps time step. What was chosen for its cost: the 2 ps step (at tt, with the
same cells: static error 0.078 ps at 2 ps against 0.056 ps at 1 ps, error variation 0.43 against 0.42 ps, fitted
loop gain 0.0393 at both; `signoff sim` of the deck and of a copy at 1 ps, commit 80c354b's cells); a
`sampler_load` cell (a sampler's d-input stage alone, 3 devices) in place of a whole dummy sampler on the 15
unsampled phases; 40 ns, which holds the lock transient of a loop gain near 0.04 a cycle and its 40-cycle window.
LOOP_TIME

![lock transient at the typical corner: phase error and vctl](doc/plots/lock_tt.png)

`doc/plots/lock_tt.png`: the typical loop run (`make loop`), schematic.
![line delay against vctl, every band](doc/plots/tuning.png)

`doc/plots/tuning.png`: bench tuning's delay tables at tt and the slowest- and fastest-tuning corners (`make plots`),
schematic.
![10 ps reference step: transistors and model](doc/plots/step_tt.png)

`doc/plots/step_tt.png`: bench step at tt, the transistor loop's error after a 10 ps step of the reference against
the model's (`make plots`), schematic and model.

CI_TIME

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
| `tests/` | the project's tests; `tests/logic/` the cocotb bench and the Icarus reset test; `tests/cases/` inputs that the project writes (the slow, typical and fast parameter sets of the logic bench, with the runs that made them) |
| `tools/` | `results_table.py`, which writes the table above from a run's spec/values.csv |
