# Pump exploration at block level, variant 5 of tools/pump_variants.py (not an attempt at a row): variant 4 with legs of lower density and a faster servo

A design exploration of the pump behind the pfd with vctl held (tools/pump_mc.py), recorded so that its figures are
not lost; it changed no cell and no bench of signoff ran it, so it is no attempt at the row static_phase_error_mismatch
(an attempt is a change of the cells measured by the row's bench at every corner).

Row and starting point: doc/explorations/pump-chopped-servo-4.md.

Not in cells/: a pump tried at block level only, written by `python3 tools/pump_variants.py --attempt 5` (kind
"chop") and run behind the tree's pfd and rbias by tools/pump_mc.py; no bench of signoff ran it.

## What was tried
Variant 4's chopped servo on the legs' parked charge, with:
- units of 8 fins (variant 4: 4, cells/cp: 12), about 0.8 uA a fin at code 8 (gm/Id about 25 /V at tt: moderate to
  weak inversion, the compliance's price), slvt switches of 20 fins with 10-fin pmos helpers, the vbn diode 10 fins,
  the vbp diode 12 fins;
- the servo's loop faster: dum 150 fF x cscale (variant 4: 200), vtr 150 fF x cscale (400), G2's pairs of 4 fins
  with tails of 6 (2 and 3).

## Figures (schematic, block runs)
Seeds: `python3 tools/pump_mc.py --pump build/pump_mc/cp_attempt5.spice --kit-cells KIT --corner tt_0p70v_25c
--jobs 3 --start-cycles 160 --settle 56 --out build/pump_mc/runs5-tt` on commit 7e05cd0 (KIT as in variant 4);
every transistor of pfd, cp and rbias with its own offset, 20 seeds, vctl held at 0.38 V, code 8, 4 GHz.

| corner | vctl V, code | nominal ps | sigma ps | worst \|offset\| ps (seed) | gain fC/ps, nominal (seeds' range) | alternation, worst seed ps |
|---|---|---|---|---|---|---|
| tt_0p70v_25c | 0.38, 8 | -1.544 | 18.330 | 70.925 (17) | 0.0710 (0.0232 .. 0.1934) | 0.858 (1) |

The alternation is the chop's two-cycle part of the charge per cycle as phase error (tools/pump_mc.py's text):
0.006 to 0.21 ps at 19 seeds, 0.86 ps at seed 1, 0.014 ps nominal.

Compliance (nominal, meas/pump.py's pump_currents and compliance_range, 20 mV grid):
- ss_0p665v_100c, codes 5 / 10 / 14: 0.13 .. 0.53, 0.13 .. 0.51, 0.15 .. 0.51 V; I_up / I_dn at 0.37 V 33.6 / 33.7,
  61.2 / 61.8, 83.1 / 84.1 uA (a study script calling those two functions on commit c049914's netlist, the same as
  `tools/pump_mc.py --compliance` since);
- ss_0p665v_0c, codes 5 / 8 / 14: 0.15 .. 0.47, 0.17 .. 0.47, 0.17 .. 0.49 V; 32.4 / 32.5, 48.3 / 48.7,
  80.5 / 81.1 uA (`python3 tools/pump_mc.py --pump build/pump_mc/cp_attempt5.spice --kit-cells KIT --corner
  ss_0p665v_0c --compliance 5,8,14 --out build/pump_mc/comp5-ss0` on commit 7e05cd0);
- tt_0p70v_25c, codes 5, 8, 14: not measured: pump_currents' operating point at code 5, 0.11 V (gmin stepping, then
  source stepping) did not solve ("Transient op failed, timestep too small").
cells/cp (its opening comment, CI's run of 1335711): 0.09 .. 0.45 V at ss 100 C, 0.07 .. 0.47 V at ss 0 C.

## What the figures say
- No better than variant 4 at tt (sigma 18.3 ps, worst 70.9 ps), the same seeds worst (17, 1, 2, 12) and the same
  7:1 .. 8:1 spread of the detector's gain. The seeds of low gain are those whose sink current (A3's share of vbpf,
  weak inversion) came out low. A likely part: the source's fixed copy (N34, one fin on vbcp, about 5 uA into the
  vbp diode) then alone carries more than the sink, and the trim device only adds current, so the servo runs out of
  range. Variant 6 takes the source's copy from vbn to test it (there it was a part of the worst seed only).
- The compliance's low end at 0.13 .. 0.17 V at the slow corners (cells/cp: 0.07 .. 0.11 V), the top at or above
  cells/cp's (0.47 .. 0.53 V): 8-fin units are about the density that the low end allows with these switches.
- The chop's alternation is small where the servo works (under 0.21 ps at 19 seeds): at the tt filter (200 fF and
  about 92 fF of stage load, tests/cases/params_tt_0p70v_25c.json) and the line's 316 ps/V, 0.86 ps of alternation
  at 0.036 fC/ps is a vctl step of about 0.1 mV every cycle and about 0.03 ps of the line's delay, peak to peak, an
  estimate from these figures (no closed loop run).

Unmet; not taken into cells/cp.
