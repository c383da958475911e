# Pump exploration at block level, variant 4 of tools/pump_variants.py (not an attempt at a row): no follower, the servo on the pumping legs' parked charge, chopped

A design exploration of the pump behind the pfd with vctl held (tools/pump_mc.py), recorded so that its figures are
not lost; it changed no cell and no bench of signoff ran it, so it is no attempt at the row static_phase_error_mismatch
(an attempt is a change of the cells measured by the row's bench at every corner).

Row and starting point: doc/attempts/static_phase_error_mismatch-1.md .. -3.md and doc/static-error-budget.md
(the pump sets the row: 53.8 to 66.8 ps on the cells in use, through the dum follower's offset against vctl shared by
about 60 fF of switch-node junctions at every turn-on).

Not in cells/: a pump tried at block level only, written by `python3 tools/pump_variants.py --attempt 4` (the
tool's text gives the topology, kind "chop") and run behind the tree's pfd and rbias by tools/pump_mc.py; no bench
of signoff ran it.

## What was tried
- The follower A2, the replica and its match amplifier A1 of cells/cp removed. The legs that pump park on dum, a
  capacitor (200 fF x cscale) with gates alone on it, so their parked imbalance I_up - I_dn integrates there.
- A servo holds dum at vctl by trimming the source legs (their diode vbp): G1, an integrating transconductor
  (complementary nmos_slvt and pmos_slvt pairs of 2 fins, tails of 3 fins, each pair's mirror chopped with it) into
  vtr (400 fF x cscale), which drives a 4-fin nmos_rvt trim device beside the 1-fin copy of vbcp into the vbp diode
  (8 fins); G2, an unchopped proportional path for the loop's zero (variant 1's (tools/pump_variants.py --attempt 1) two tailed pairs, 2 fins, tails 3,
  their vctl-side branches into vbp). The servo sees dum and vctl only.
- The chop: input transmission gates exchange dum and vctl at G1's pairs, and the mirrors' diode and output sides
  are exchanged with them, at every rising edge of up (a static master-slave toggle clocked by up through a 2-fin
  inverter, the same inverter on dn as its dummy load; buffered 2 and 4 fins to the chop switches). G1's offset
  then changes sign every cycle and averages out over two; G2's offset only moves vtr's level.
- Legs denser than cells/cp's: units of 4 fins (cells/cp: 12) at about 1.3 to 1.6 uA a fin, l = 42 nm (gm/Id about
  19 /V at tt, 15 at ss 100 C: nmos_rvt l = 42 nm at 1.6 uA a fin, a dc sweep of one fin at Vds = 0.3 V); slvt
  switches of 12 fins (cells/cp: 32), a 6-fin pmos helper beside each nmos switch; drivers of 4 fins. cells/cp's
  sink-current servo A3 kept (its share 5 fins on vbpf, its unit leg 4 fins), the vbn diode 6 fins.

## Figures (schematic, block runs)
Seeds: `python3 tools/pump_mc.py --pump build/pump_mc/cp_attempt4.spice --kit-cells KIT --corner tt_0p70v_25c
--jobs 3 --start-cycles 200 --settle 48 --out build/pump_mc/runs4-tt`, with tools/pump_variants.py of commit
c049914 and tools/pump_mc.py of that commit without its alternation print (added after the run had started; its
first form there is refused by ngspice, fixed in 7e05cd0), so no alternation figure; KIT the cells.spice of the tuning bench's
run folder (`make tuning CORNER=tt_0p70v_25c`), which holds the kit's BUFx4_ASAP7_75t_R. Every transistor of pfd,
cp and rbias with its own offset, 20 seeds, vctl held at 0.38 V, code 8, 4 GHz; every run starts with the pump's
nets at the end levels of one nominal run of 200 cycles (from 0 V the servo's integrator takes about 120 cycles), 48
cycles settled, 8 measured.

| corner | vctl V, code | nominal ps | sigma ps | worst \|offset\| ps (seed) | gain fC/ps, nominal (seeds' range) |
|---|---|---|---|---|---|
| tt_0p70v_25c | 0.38, 8 | +0.657 | 13.732 | 50.625 (17) | 0.0659 (0.0234 .. 0.1679) |

Compliance (meas/pump.py's pump_currents and compliance_range on a 20 mV grid, 0.05 .. 0.65 V, nominal, at
ss_0p665v_100c; a study script calling those functions, the same as `tools/pump_mc.py --compliance` since):
0.17 .. 0.45 V at code 5, 0.19 .. 0.45 V at codes 10 and 14 (cells/cp: 0.09 .. 0.45 V, 0.11 V at codes 13 and
14); I_up / I_dn at 0.37 V 30.5 / 30.6 uA at code 5, 55.5 / 56.0 at code 10, 75.3 / 76.1 uA at code 14.

## What the figures say
- Worse than attempts 1 and 2 at tt, and far from the row: sigma 13.7 ps, worst 50.6 ps. The detector's gain (the
  pump's current) spreads 7:1 over the seeds (0.023 .. 0.168 fC/ps): the sink current is set by A3 from a 5-fin
  share of vbpf at 1.25 uA a fin (weak inversion, about 25 /V), so each seed's share, and with it I_CP, moves by tens
  of per cent; the seeds of low gain are the worst (17: 0.023 fC/ps, -50.6 ps; 2: 0.029, -24.1 ps).
- The servo does not settle in the window: seed 17, run 60 cycles from the same start (a study deck of the tool's
  own deck with waveforms), still had dum 50 mV above vctl and its charge per cycle falling at the end, vtr near the
  trim device's cut-off (0.27 V). From 0 V the nominal took about 120 cycles; near its end the charge's error fell
  with a time constant of about 8 cycles (2 ns). At this settling the chop's cancellation is not what the seeds'
  figures measure.
- The compliance's low end rose to 0.17 .. 0.19 V at ss 100 C (the denser legs and the smaller switches), over the
  0.13 V that the band overlap needs; the top stayed at 0.45 V.

Unmet; not taken into cells/cp. Variant 5 (doc/explorations/pump-chopped-servo-5.md) goes back to legs of
lower density for the compliance and makes the servo's loop faster.
