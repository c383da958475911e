# model_agreement, attempt 5: the row on the block measurements; the bootstrap follower; the pump's parked start; the offset table

What was changed (cells measured by the step bench: cells/cp; the bench; the block measurements that the model
takes):
- the row's model: agree_pct against the cycle plant on the model bench's block measurements themselves, the model
  of the bandwidth rows and the trim table (the line's gain scaled by 9/8 for the decks' loop, which holds the input
  stage besides the line's eight stages), where before it was compared with a plant re-fitted to the macro's own
  factors (the note 'Step bench: model_agreement compared the transistors with a model re-fitted to the macro');
- cells/cp: A2, a bootstrap follower that carries the parking capacitors' far plate vb with vctl, so that A1 no
  longer brings dum along after every move of vctl (the note 'Pump: A1 brought dum along after every move of vctl,
  and the loop ran faster than its model');
- the step bench's decks start the pump's own nets at its parked operating point at the lock vctl (the note 'Step
  bench: the loop factors and the step read the servos coming up from 0 V');
- the model bench: the detector's offset at a quarter and three quarters of the compliance besides its middle
  (meas.pump.detector_offsets), so that the model's lock points, loop constant and cycle plant take the offset's
  move with vctl; the design inputs made again from it (make design-inputs on 98418c1).

Figures (model and schematic; `signoff sim signoff/patap.toml step --corner C -j 1 --out build/signoff/step-C` on
commit ab4b8b8, every figure decided, agree_bound 0 at every corner):

| corner | agree_pct | +10 ps: model / transistors (ns) | -10 ps: model / transistors (ns) | bw_model_mhz | bw_tran min / max (MHz) | agree_macro_pct |
|---|---|---|---|---|---|---|
| tt_0p70v_25c | 7.49 % (met) | 9.727 / 9.791 | 10.835 / 11.712 | 29.04 | 26.48 / 31.66 | 24.72 % |
| ss_0p665v_100c | 17.84 % (met) | 8.895 / 7.548 | 9.210 / 9.220 | 30.46 | 33.61 / 41.03 | 43.98 % |
| ss_0p665v_0c | 8.69 % (met) | 10.519 / 9.677 | 11.062 / 11.515 | 27.07 | 26.93 / 32.03 | 26.16 % |
| ff_0p735v_0c | 13.57 % (met) | 9.071 / 7.986 | 11.316 / 11.912 | 30.70 | 26.03 / 38.78 | 18.39 % |
| ff_0p735v_100c | 26.78 % | 10.187 / 9.059 | 11.409 / 8.999 | 30.08 | 34.20 / 34.43 | 35.31 % |

Met at four corners of five, on the model that the bandwidth rows use; the transistors' own first-order
equivalent bandwidth at the bench's point (4 GHz, the band that the band search on transistors gives) lies
within 26.0 to 41.0 MHz at every corner. Steps of this attempt, measured at ss 100 C and ff 100 C on work trees of
the tree before its commit, the design inputs of 46f8263: the block-measurement row alone on commit 3f62a53's
cells was not run (the note above gives the first-order figures: 42 and 70 % off at ss 100 C); with the follower,
decks from 0 V: 82.85 % at ss 100 C; with the parked start: 28.36 % at ss 100 C and 21.57 % at ff 100 C; with the
offset table: 17.84 % and 26.78 %.

What is left at ff 100 C: the -10 ps response (vctl up, 0.367 to 0.42 V) is 27 % faster than the model, the +10 ps
one 12 %. The detector block's offset there has a minimum near the lock vctl (+1.05, +0.66, +0.29, +0.28, +0.33,
+0.53 ps at 0.245, 0.29, 0.34, 0.37, 0.40, 0.435 V: the three points of the table and three more runs of its deck),
so the table's three points give it a slope of the wrong sign between 0.34 and 0.435 V, and the transistors' own end
after the -10 ps step (-0.017 of the step) moves the other way than the block's offset does: the macro's static
error against vctl is not the detector block's there. With one offset the same corner gave 21.57 %. The pump's
lag after a change of the error (A1 returning the phase error's share of dum's charge over 1 to 8 cycles, the
pump's charge a cycle rising from about 0.7 of its settled value) is not in the model either (servo_settling).
