# patap blocks and ports (first cut)

The project's copy of the blocks page; changes to a port or block are made here first, with their reason (see the last section).

The contract between blocks. A port or block that changes is changed here first, in the project's copy of this page (doc/blocks.md), with its reason. Leaf blocks are xschem schematics with their SPICE netlists; the levels above are hand-written SPICE. Signals are rail-to-rail CMOS unless marked analog. Supply `vdd` 0.7 V +-5 %, ground `vss`.

```
 ck_p/ck_n ──► dl: 8 x dl_stage (differential, current-starved, band caps + MOS-cap fine tune)
                taps t0 (line input) .. t8 (line output), each side
                  │ phase_buf on every tap and side, every output loaded alike (20 fF)
                  ├─ t0..t7 ──► ph0..ph7 / phb0..phb7 ──► the four lanes
   refin buffered (ref) ─┐  t8 buffered (fb) ─┐   (matched buffers, matched loads; refin = ck_p in patap)
                      pfd ◄────────────────┘ ──up/dn──► cp ──► vctl (lf) ──► every dl_stage fine tune
 rbias ──► vbn/vbp (stage starving), cp bias vbcp, vmid (vctl preset)
 ref ──► clk of 4 x tspc_sampler (d = odd taps t1 t3 t5 t7) ──► smp[3:0] ──► patap_ctrl
 ck_p ──► tspc_div8 ──► clk_div ──► patap_ctrl ──► band[3:0] icp[3:0] cp_en lf_rst en
```

## Analog leaf blocks (each one file; listed in signoff as cells)

| block | ports (order) | function |
|---|---|---|
| `pfd` | ref fb up upb dn dnb vdd vss | static-CMOS phase-frequency detector; reset path delayed against a dead zone. up: ref leads fb (line too slow) |
| `cp` | up upb dn dnb en icp0 icp1 icp2 icp3 vbcp vctl vdd vss | matched current-steering charge pump; binary current trim icp[3:0]; en = 0 stops both currents. up raises vctl |
| `lf` | vctl rst vmid vdd vss | capacitor loop filter (C x cscale) with the preset switch: rst = 1 holds vctl at vmid |
| `dl_stage` | inp inn outp outn vctl b0 b1 b2 b3 vbn vbp vdd vss | one differential current-starved stage with its binary switched-capacitor band load (b[3:0], code 0 = least capacitance = fastest) and MOS-capacitor fine tune on vctl (vctl up = less delay) |
| `rbias` | iref en vbn vbp vbcp vmid vdd vss | replica bias: a replica stage sets the starving bias vbn/vbp over PVT; also the pump bias and the preset level vmid. iref: 10 uA reference current from the macro's bias block, where the design needs one |
| `phase_buf` | a y vdd vss | inverter phase buffer; one per tap per side |
| `tspc_sampler` | d clk q vdd vss | TSPC flip-flop that samples a tap on the reference's rising edge |
| `tspc_div8` | clk rstb q vdd vss | TSPC divide-by-8 of the input clock; clocks the logic |

## Levels above (hand-written SPICE, included by the benches, never listed as cells)

| block | ports | holds |
|---|---|---|
| `dl` | inp inn t1p t1n .. t8p t8n vctl b0 b1 b2 b3 vbn vbp vdd vss | 8 x dl_stage |
| `patap_top` | ck_p ck_n refin ph0..ph7 phb0..phb7 band0..band3 icp0..icp3 cp_en lf_rst en rstb smp0..smp3 clk_div iref vdd vss | the whole analog macro; refin is the PFD's reference input, so that a bench can step the reference against the line's input |
| `patap` | as patap_top, less refin | patap_top with refin tied to ck_p: the macro as the lanes use it |

## Logic (SystemVerilog, one module a file, top `patap_ctrl`, clocked by clk_div)

Ports: `clk`, `rst_n`, `smp[3:0]` (asynchronous: synchronised inside), `band[3:0]`, `icp[3:0]`, `cp_en`, `lf_rst`, `en`, and a register port `reg_addr[3:0]`, `reg_wdata[15:0]`, `reg_we`, `reg_rdata[15:0]`. It holds the start-up sequencer, the band search, the pump-current trim, lock / loss-of-lock / false-lock detection and the register block.
Register map, first cut: 0 CTRL (enable, restart, input-rate code if the trim needs it, force band and trim), 1 STATUS (locked, loss of lock (sticky), false lock, calibration failed, state, band, trim), 2 BAND/TRIM read-back, 4-7 reserved for the per-lane phase interpolators that will be driven from the same registers.

## Rules that every block keeps

- Each local net carries `{cwire}` to vss; every ideal capacitor is `{C*cscale}`. Both are corner parameters of the locked limits.
- Transistors are the kit's BSIM-CMG devices (instance names start with N: `Nm1 d g s b nmos_rvt nfin=2 l=21n`); state in the comments which junction parameters are used.
- No ideal source, switch, delay or amplifier inside or between the blocks. Benches drive clocks through kit cells (for example BUFx4_ASAP7_75t_R) with real edges, and load each block with its next stage.
- Every tap sees the same load: where a sampler or the divider hangs on a phase, its twins hang on the others as dummies.
- Comments give the topology and the reason for each size.

## Changes and additions made in the project

- Interfaces fixed for the first loop:
  - iref: 10 uA pushed into the rbias pin by the macro's bias block.
  - vbcp (rbias to cp): the gate voltage of a diode-connected nmos_rvt, nfin=2, l=42n, carrying 10 uA; the pump mirrors its currents from it.
  - vmid (rbias to lf): the vctl preset level, the middle of the line's fine-tune range.
  - vctl: up = less delay; usable from about 0.15 V to vdd - 0.15 V.
  - en (rbias) = 1 turns the biases on; cp en = 0 stops both pump currents; lf rst = 1 holds vctl at vmid (lf makes rst's inverse).
- Loads, so that every tap sees the same load: t8 drives a dummy ninth dl_stage. ph_k = phase_buf(t_kn) (in phase with t_kp),
  phb_k = phase_buf(t_kp), k = 0..7, with t0 = (ck_p, ck_n); fb = phase_buf(t8p), fbb = phase_buf(t8n), ref = phase_buf(refin),
  refs = phase_buf(refin) (the samplers' clock). Every buffer output carries one tspc_sampler d input (the real samplers on ph1 ph3
  ph5 ph7, clocked by refs; dummies with clk held low elsewhere); ref, fb and fbb carry a 20 fF replica of the lanes' load.
- The samplers' pattern. At the rising edge of refs (the falling edge of refin, delayed by one buffer), sampler i reads the phase
  ph_k, k = 1, 3, 5, 7, that is the forwarded clock as it was k/8 of the line's delay earlier. With the clock high for the first
  half period:
  | state of the line | (smp0, smp1, smp2, smp3) = (t1, t3, t5, t7) |
  |---|---|
  | locked to one period | (1, 1, 0, 0) |
  | locked to two periods | (1, 0, 1, 0) |
  | near-zero delay (a zero-period lock) | (1, 1, 1, 1) |
