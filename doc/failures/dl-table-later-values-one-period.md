# Delay table: the first value kicked by the start, the later values read one period after their ramp

Measured on the run folders of `signoff sim signoff/patap.toml model --corner C --out build/signoff/model-C-after`
(commit bc4d266, schematic, C = tt_0p70v_25c and ss_0p665v_0c), against a reference: meas.linesweep's
line_delay_table called on those folders' header and cells at the bands' own periods and vctl points, rbias clamped
at its operating point for 2 periods, the first value read 12 periods after the start and each later one 6 periods
after its ramp (settle_first = 6, settle = 6, one measured wavefront), where every reading moved by at most 0.02 ps
over its last period.

- Cause 1, the start: the model bench's table (as the tuning bench's before it, doc/failures/dl-sweep-start-bias-kick.md)
  started unclamped and read its first value 7 periods later. Against the clamped start of commit bc4d266 (first
  value read max(4 periods, 1 ns) after the start, within 0.26 ps of the reading a period earlier) that first value
  read 1.3 to 5.9 ps long at tt (bands 1..9) and 1.4 to 6.0 ps at ss 0 C (bands 0..6): the fine tune's slope over the
  table's first step came out up to a third steep (ss band 1: 154.8 against 116.5 ps/V), and the least bandwidth
  with it (ss 0 C: 19.454 MHz before, 18.641 after, at band 1, 4.4 GHz, vctl 0.099 V). The clamped first values are
  within 0.2 ps of the reference (tt bands 2, 5; ss bands 1, 5).
- Cause 2, the later values: each read one period after its 20 ps ramp (a quarter of the table's span). Against the
  reference they read -1.2 to +2.1 ps off (ss band 1: +1.1, +1.6, +2.1 ps at its last three values; tt band 2:
  +0.6, +0.9, +1.1 ps): the line, its biases and its followers still settle for a period or two after a step
  (doc/failures/dl-sweep-direction.md). The check against the reading one period earlier does not apply there: at
  one period after the ramp the earlier reading is the wavefront in flight during the ramp (1.5 to 9.4 ps apart).
- Fix: the model bench's table starts clamped (2 periods), reads its first value max(4 periods, 1 ns) after the
  start and fails where that reading moved by more than 1 ps over its last period, and reads each later value 2
  periods after its ramp (benches/model.py, LINE_SETTLE); the figures of both settings and their cost are in the
  model bench's costs note (What the model bench costs, and what was cut).
