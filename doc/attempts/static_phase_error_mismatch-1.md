# static_phase_error_mismatch, attempt 1: dense legs servoed on their own parked charge, saturated switches on ideal rails

Row: the largest static phase error over the mismatch bench's 20 seeds (15 mV sigma on every transistor's
threshold), at most 5 ps, at every corner. The cells in use give 53.33 ps at tt (every seed decided; `signoff sim
signoff/patap.toml mismatch --corner tt_0p70v_25c` on commit 3f2e654, doc/static-error-budget.md), the pump's offsets
32.8 ps of its sigma.

Not in cells/: a pump tried at block level only, its netlist written by `python3 tools/pump_variants.py --attempt 1`
(the tool's text gives the topology), run behind the pfd and rbias of the tree by tools/pump_mc.py. No pump of this
attempt went into cells/cp, so no bench of signoff ran it.

## What was tried
What the budget (doc/static-error-budget.md) asks of the pump: the up/down current ratio matched by density, the
charge that the switches share with vctl set by the switches' own offset alone, and no follower.

- Legs: a base leg and binary legs of 1, 2, 4 and 8 units of 2 fins (nmos_rvt and pmos_rvt, l = 42 nm), gated at
  their gates by icp_k AND en as in cells/cp; at code 8 each side conducts 18 fins at about 104 uA (the detector's
  gain through zero at the nominal seed, 0.1044 fC/ps), 5.8 uA a fin, against cells/cp's 12-fin units at about 0.54
  uA a fin. No replica: the legs feed the switch nodes xn and xp directly.
- Steering: slvt switches of 8 fins (l = 21 nm) send xp and xn to vctl during up and dn and to a dummy node dum
  otherwise; dum is a capacitor alone (200 fF x cscale), so the parked imbalance I_up - I_dn of the very legs that
  pump integrates on it.
- Servo: two tailed pairs (nmos_slvt and pmos_slvt, 4 fins each, tails 4 and 16 fins on the cell's bias) compare
  dum with vctl and trim the source legs' diode vbp, so that at equilibrium the parked currents are equal and dum
  sits at vctl (a servo on the pumping legs, not on a copy).
- Switch drive: drivers of 12 fins (lvt) swing the switch gates between vss and vhn = 0.55 V (nmos switches) and
  between vlp = vdd - 0.55 V and vdd (pmos switches), so that the switches conduct in saturation and hold xn and xp
  while they steer. The rails are voltage sources inside the cell: an exploration of the floor, not a buildable
  cell.

## Figures (schematic, block runs)
`python3 tools/pump_mc.py --pump build/pump_mc/cp_attempt1.spice --kit-cells build/pump_mc/kit_buf.spice --corner
tt_0p70v_25c --jobs 2 --out build/pump_mc/runs1` on commit 75aa3de (kit_buf.spice: the kit buffer's subcircuits
from a signoff run folder's cells.spice; `make pump-mc PUMP_ATTEMPT=1` is the same run). Every transistor of pfd, cp
and rbias with its own offset, 20 seeds, vctl held at 0.38 V, code 8, 4 GHz:

| corner | vctl V, code | nominal ps | sigma ps | worst \|offset\| ps (seed) | gain fC/ps, nominal (seeds' range) |
|---|---|---|---|---|---|
| tt_0p70v_25c | 0.38, 8 | +0.377 | 2.995 | 6.493 (1) | 0.1044 (0.047 .. 0.150) |
| ss_0p665v_100c | 0.339, 10 | +4.323 | 3.865 | 10.687 (19) | 0.1020 (0.067 .. 0.121) |
| ss_0p665v_0c | 0.353, 8 | +1.446 | 4.250 | 8.881 (19) | 0.0935 (0.046 .. 0.122) |
| ff_0p735v_0c | 0.396, 8 | -0.276 | 2.392 | 6.720 (1) | 0.1092 (0.040 .. 0.195) |
| ff_0p735v_100c | 0.455, 8 | +0.724 | 2.542 | 5.377 (19) | 0.1127 (0.055 .. 0.172) |

At the other corners vctl and the code are those at which the loop bench locks on the cells in use (the loop
bench's presets, its vctl at the run's end: `signoff sim signoff/patap.toml loop -j 5` on 3f2e654), by the same
tool on the same commit: `python3 tools/pump_mc.py --pump build/pump_mc/cp_attempt1.spice --kit-cells
build/pump_mc/kit_buf.spice --corner C --code K --vctl V --jobs 2 --out build/pump_mc/runs1-C`.

## What the figures say
- The figure misses the row's 5 ps at block level already at every corner (5.38 to 10.69 ps at the worst seed,
  sigma 2.39 to 4.25 ps against the budget's 2.1 ps for the whole loop); the line's and the paths' shares (2.4 and
  0.24 ps of sigma in the bench at tt) come on top. The slow corners are the worst: at ss 100 C the nominal alone
  sits at +4.32 ps (code 10; not split by block there).
- The detector's gain (the pump's current) ranges over 3:1 across the seeds at tt (0.047 to 0.150 fC/ps) and
  about 5:1 at ff 0 C: the current comes through 2-fin bias mirrors (N30, N34 from rbias's vbcp), whose offsets
  at this density are the likely cause (not split by device). That does not move the static error by itself, but
  the loop's bandwidth would follow it (the bandwidth rows and the trim take the current per die).
- The floor. Each switch-pair's threshold difference (about 21 mV sigma for two devices) sets the voltage at which
  its switch node parks against vctl, and each turn-on shares that difference times the node's junction and wire
  capacitance C_x with vctl: a phase error of C_x x dV / I_CP per side. With the 8-fin switches and 32 fins of leg
  drains on each node (about 0.08 fF of junction a fin, 3.8 fF with the wires) and 104 uA this is about 0.8 ps a side,
  1.1 ps for both: half the budget on one term. Smaller switches lower C_x but need more gate drive for the same
  current at the ends of the compliance.
- The rails. vhn and vlp are ideal sources here; attempt 3 builds them from diodes.

Unmet; the pump was not taken into cells/cp.
