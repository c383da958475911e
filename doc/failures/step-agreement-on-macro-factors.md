# Step bench: model_agreement compared the transistors with a model re-fitted to the macro

Seen (`signoff sim signoff/patap.toml step --corner ss_0p665v_100c -j 1` on commit 3f62a53, schematic and model):
agree_pct 11.09 % (met), where the model that the bandwidth rows and the trim table stand on (the block
measurements: K_DL 181.5 ps/V, K_PD 83.55 uC/s with vctl held, C_vctl 330.1 fF, K 0.0459 a cycle, 29.7 MHz;
its first-order loop falls from 90 % to 10 % in 46.7 cycles, 11.7 ns) lay 42 % (-10 ps) and 70 % (+10 ps) off the
transistors' 90-10 times (8.23 and 6.86 ns), and the model that did agree
had the macro's factors (K_DL 200.1 ps/V, K_PD 137.2 uC/s, C_vctl 366.0 fF, K 0.0750 a cycle, 49.7 MHz, over the
specification's 45 MHz).

Cause: the bench set the model's three factors to the ones its loop-factor deck measured in the macro
(params_at_factors) before it compared, so the row judged a model fitted to the transistors it was compared with,
not the model whose parameters come from the block simulations; and no bench judged the bandwidth at the loop
constant that the transistors show.

Fix: agree_pct against the cycle plant on the block measurements themselves (params_of_deck: only the line's gain
scaled by 9/8, since the decks' loop holds the input stage besides the line's eight stages), the macro's model
printed beside it (agree_macro_pct) with the bandwidths at the block measurements (bw_model_mhz), at the macro's
factors (bw_macro_mhz) and at each sign's transistor response (bw_tran_up/dn_mhz, their first-order equivalents),
and two rows of the project on the last (bandwidth_step_low, bandwidth_step_high). The new computation was not
run on commit 3f62a53's cells (the first-order figures above are the block measurements' loop, not its cycle
plant); what made the transistors faster is in the notes 'Pump: A1 brought dum
along after every move of vctl, and the loop ran faster than its model' and 'Step bench: the loop factors and the
step read the servos coming up from 0 V'.
