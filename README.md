# patap: a multiphase delay-locked loop on ASAP7

patap is the clock generator of the receive side of a serial-link macro: a delay-locked loop that takes the
forwarded clock, 4 GHz (rated 3.2 to 4.8 GHz), and gives eight phases 45 degrees apart, shared by four lanes, at
transistor level on the ASAP7 predictive FinFET kit, from 0.7 V +-5 % and 0 to 100 C. Its delay line is tuned by
capacitance: each of its eight differential current-starved stages has a delay of ln2 * R_eff * C_eff, set by a
binary switched-capacitor band load and a MOS-capacitor fine tune on vctl. A static-CMOS PFD whose reset path is
lengthened against a dead zone drives a matched current-steering charge pump with a trimmed current into a
capacitor filter, a first-order loop. A replica bias sets the stages' starving; TSPC samplers on alternate taps
flag a false lock; a TSPC divide-by-8 clocks the control logic. This is a pre-layout design on predictive models.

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

Figures of the closed loop on transistors (bench `loop`: `benches/loop.sp` and `benches/loop_post.py`), all from the
schematic (the leaf cells' xschem netlists with `{cwire}` on every net; no layout), made by
`signoff sim signoff/patap.toml loop --corner tt_0p70v_25c,ss_0p665v_100c,ss_0p665v_0c,ff_0p735v_0c,ff_0p735v_100c -j 5`
at commit eb78581 (the sources of the loop are unchanged since). Each run starts from preset band and trim codes and a
preset vctl, releases the pump at 1.5 ns and runs to 40 ns at 4 GHz.

| figure | limit | tt 0.70 V 25 C | ss 0.665 V 100 C | ss 0.665 V 0 C | ff 0.735 V 0 C | ff 0.735 V 100 C | source |
|---|---|---|---|---|---|---|---|
| locked (lock_typical, lock_corners) | 1 | 1 | 1 | 1 | 1 | 1 | schematic |
| start error, ps (lock_start) | at least 25 | 55.7 | 34.0 | 44.8 | 66.8 | 43.8 | schematic |
| static phase error, ps (static_phase_error) | at most 5 | 0.94 | 3.27 | 2.57 | 1.38 | 2.96 | schematic |
| error variation over the last 40 cycles, ps | under 1 | 0.63 | 0.52 | 0.53 | 0.78 | 0.71 | schematic |
| settled within 1 ps by, ns | | 13.7 | 19.7 | 20.5 | 22.9 | 21.9 | schematic |
| power, mW (power; stretch power_stretch) | at most 5 (stretch 3), at tt | 1.37 | 1.14 | 1.15 | 1.66 | 1.66 | schematic |

The band codes of these runs are the deck's presets (tt 3, ss 100 C 1, ss 0 C 2, ff 5; pump code 7); no control
logic acts yet. Power is the macro's supply (line, bias, phase buffers with their 20 fF loads, samplers, PFD, pump,
divider) averaged over the last 40 cycles; the kit buffers that drive the clock are on a supply of their own. The
limits of power are set at the typical corner; the other corners are printed for information. One run takes
15 to 19 minutes on one core here (40 ns of simulated time at a 1 ps step).

![lock transient at the typical corner: phase error and vctl](doc/plots/lock_tt.png)

`doc/plots/lock_tt.png`: the typical run above (`benches/loop_post.py --plot`, also written by `make loop`), schematic.

Not built yet, and so not judged: the range and band overlap of the delay line (bench tuning), the loop model and
its rows (bandwidth, supply-ripple jitter, cold start, random jitter), the model's agreement with the transistors
(bench step), tap spacing under mismatch, the control logic, its bench and its flow, the doubled-wire-load run,
the datasheet and the four planted faults.

Rows of the specification that are not met or not built yet are in `signoff/pending`, with their reasons; CI prints
that list.

## Set-up on a fresh machine

The machine needs ngspice (45, with OSDI), xschem, the ASAP7 kit under `$PDK_ROOT`, and **`signoff`**, the
sign-off command that judges the project (`signoff help`). Its last line is the verdict: only **SIGNOFF PASS** is
signed off; SIGNOFF OPEN means that all that failed stands in `signoff/pending`.

The main job, the closed loop at the typical corner (it also writes `doc/plots/lock_tt.png`):

    make loop

The tests (the command that `.ci/run` calls after `signoff run`):

    make test

Both make `build/venv` with the Python packages of `requirements.txt` first. CI is `bash .ci/run`.

## Where things are

| folder | what |
|---|---|
| `cells/` | leaf cells: xschem schematics (`CELL.sch`, the source) and the netlists that xschem writes from them (`CELL.spice`, `make netlists`) |
| `sym/` | the xschem symbols of the kit's BSIM-CMG transistors |
| `spice/` | the levels above, hand-written SPICE: `dl`, `patap_top`, `patap` |
| `benches/` | ngspice decks of the benches, and their post scripts |
| `meas/` | the measurement code of the benches (edge times, phase errors, lock figures) |
| `signoff/` | `patap.toml` (the configuration), `patap.limits.toml` (the locked limits, an equal copy), `pending` |
| `doc/` | `blocks.md` (blocks and ports), `failures/` (design failures: cause and fix), `attempts/`, `plots/` |
| `tests/` | the project's tests; `tests/cases/` inputs that the project writes, `tests/fixtures/` files from elsewhere |
| `rtl/`, `model/`, `flow/` | the control logic, the loop model and the logic's flow (not built yet: see `signoff/pending`) |
