# model_agreement, attempt 2: the loop constant from the detector's gain and the whole capacitance on vctl

What was tried (benches/step.py, model/loop.py, model/plant.py):
- the model's loop constant from one function, model.loop.loop_k:
  K = K_PD (K_DL + d offset/d vctl) / C_vctl ('A 4-GHz SiGe HBT DLL, ...', section 3.2, written in time), with
  K_PD the detector bench's charge per second of error scaled to the pump code (kpd x I_CP(code) /
  I_CP(kpd_code)), C_vctl = C1 plus the line's measured capacitance on vctl (Params.c_vctl), and the offset's
  slope where the offset was measured at more than one vctl (here one point: slope 0). The cycle plant takes the
  same factors cycle by cycle (model.loop.pump_charge, vctl_capacitance);
- the pump released at 2.25 ns instead of 1.5 ns (doc/failures/step-release-before-reference-edges.md,
  doc/failures/step-baseline-not-at-lock.md);
- the band from patap_ctrl's band search run on transistors (the line's delay at vmid, 4 or 5 one-point decks),
  then the model bench's block measurements for that band and its pump code only, no supply sensitivity;
- the run after the step: 1.25 x the model's slowest 10 % time + 6 cycles (was 1.5 x + 8).

Runs: `signoff sim signoff/patap.toml step --corner C` from a copy of the working tree, on the cells with C1 =
120 fF x cscale, one transistor deck at a time, schematic and model.

Figures (agree_pct; the worse sign; +10 / -10 ps, transistors against the cycle plant):
- tt_0p70v_25c: 4.9 % (+10 ps: 10.34 against 10.25 ns, 0.9 %; -10 ps: 9.95 against 10.44 ns, 4.9 %); band 5,
  pump code 11, lock vctl 0.258 V; K = 0.0521 against the thesis' I_CP K_DL / C1 = 0.0691 (K_PD 1.389 x I_CP,
  C_vctl 221.2 fF = C1 120 fF + the line's 101 fF); bench 22.9 minutes (block measurements with the band search
  3.1, transistor decks 19.8).
- ss_0p665v_100c: 16.2 % (+10 ps: 11.19 against 9.37 ns; -10 ps: 12.16 against 10.80 ns, 11.2 %); band 2, code
  15, lock vctl 0.371 V; K = 0.0543 against 0.0667 (K_PD 1.293 x I_CP, C_vctl 228.6 fF = 144 + 84.6 fF); bench
  21.9 minutes. The refusal of CI's run is gone.
- ff_0p735v_100c: 22.2 %, a lower bound (+10 ps: 15.83 against 16.99 ns, 7.3 %; -10 ps: not at 10 % within the
  run, at least 24.06 ns, against 18.72 ns); band 9, pump code 8, lock vctl 0.423 V; K = 0.0305 against 0.0575
  (K_PD 1.044 x I_CP at code 8, C_vctl 189.0 fF = C1 96 fF + 93 fF); bench 27.9 minutes (decks of 127 cycles).
  The row is missed there.

Why: the capacitance on vctl was the largest missing term (the line's 12 dl_stages add 77 to 108 fF at tt over the
compliance, 0.55 to 0.9 of C1), against the detector's gain 1.29 to 1.39 x I_CP; with both, and a loop started at
its lock, the model follows the transistors within 5 % at tt. What is left at ss 100 C: the static error moves
with vctl on transistors, +12.8 ps/V (+10 ps run, vctl -61 mV) and +12.0 ps/V (-10 ps run, +66 mV), against the
model's one offset (slope 0): each run ends 0.77 ps (8 % of the step) beyond its baseline in the direction that
slows its fall to 10 %, so both transistor times exceed the plant's. At tt the same slope is 3.3 and 6.3 ps/V.
Measuring the detector's offset at the two ends of the step's vctl excursion would give the model that slope
(model.loop.offset_slope and the plant's offset table take it); not run. The fit of A (1 - K)^k + c to each
transistor response (gain_tran_up/dn) gives 0.033 / 0.042 at tt against the model's 0.052 while the 90-10 times
agree: its free floor c (-0.16, -0.09) trades against K, so the times, not that fit, are the comparison.

At ff 100 C both runs ended about 1.4 ps above their common baseline (+10 ps run: +1.39 ps after vctl moved -79 mV;
-10 ps run: +1.46 ps after +65 mV), the same sign for both moves: not the offset's slope but a residual shared by
the two runs (the baseline was flat within 0.15 ps over its 8 cycles, so a slow drift over the 32 ns decks, cause
not found). It holds the -10 ps run at 0.15 of the step, above the 10 % level, so that run never crosses it. The
pair's antisymmetric part, where a shared residual cancels, falls from 90 to 10 % in 19.04 ns against the mean of
the plant's two signs, 17.85 ns (6.7 %), and H(z)'s 17.75 ns. The detector's ratio to I_CP depends on the pump code
(1.044 at code 8 here, 1.389 at code 11 at tt, 1.293 at code 15 at ss 100 C): the step bench measures it at the code
in use, but the model bench's one kpd_code, scaled by I_CP to the other codes, does not follow that.
