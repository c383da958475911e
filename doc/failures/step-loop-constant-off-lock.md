# The step bench's model took its loop constant from block decks away from the lock point

Seen (bench step at tt_0p70v_25c, band 5, pump code 6, the model's lock vctl 0.2647 V, schematic; `signoff sim
signoff/patap.toml step --corner tt_0p70v_25c` on commit 1f4e4ee): the model's K was 0.03096 = K_PD K_DL / C_vctl
with K_PD 60.49 uC/s from the detector bench at the middle of the pump's compliance (0.31 V, in the pump's own
deck), K_DL 153.8 ps/V from the band's five-point delay table (points 120 mV apart) and C_vctl 300.5 fF, C1 plus
the line decks' part (the pump's output, the preset switch and the wires left out). The same run's closed loop
restored vctl by 0.0212 a cycle after the release (the former preset calibration's gain_cal) and its pair's fit
gave 0.0235: not the model's constant.

Cause: the three factors came from decks that are not the macro at its lock point. Measured in the macro at the
lock vctl (the step bench's factor deck: patap_top with vctl forced to 0.2647 V -+ 30 mV, the pump running at
code 6, eight cycles a plateau; a development run at a 3 ps step on the working tree of commit c68bd27): K_DL
155.1 ps/V, K_PD 53.10 uC/s, C_vctl 329.5 fF, K 0.02499. At ss_0p665v_0c (band 4, code 9, 0.3818 V): 136.5 ps/V
against the table's 144.7, 87.52 against the detector bench's 78.56 uC/s, 403.6 against 321.3 fF: K 0.02960
against 0.03538. The capacitance on vctl is 10 to 25 % above C1 plus the line decks' part at both.

A trap on the way: with four cycles a plateau the macro's K_PD at tt came out 71.2 and 67.6 uC/s in two decks
that differed only in vctl's start, and 186.8 uC/s at ss 0 C: the pump's net charge moves by up to 1 fC from cycle
to cycle with the divider's 8-cycle pattern, more than the plateaus' difference (about 0.5 fC). A plateau of one
whole divider period (eight cycles) removes it; the low plateaus' charge then agrees within 0.04 to 0.06 fC.

Fix: benches/step.py measures the three factors in the macro at the lock point (meas.step's factor deck and
loop_factors, eight cycles a plateau) and sets them in the model (params_at_factors) before the step responses;
the block measurements' K is printed beside it (gain_model_table).
