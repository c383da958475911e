# The transistor loop's step response is not the first-order loop's, even at the right loop constant

Seen (bench step, each sign as its stepped run less a twin without the step, the model's K from the macro's
factors at the lock point; `signoff sim signoff/patap.toml step --corner C` on commit c68bd27, schematic and
model): at tt_0p70v_25c the model's K 0.02499 and the fit of the transistors' antisymmetric pair 0.02424 agree
within 3 % (ss_0p665v_0c: 0.02960 and 0.02814), yet the 90 % -> 10 % times do not: at tt +10 ps 14.11 ns against
the cycle plant's 21.77 ns (54.3 %), -10 ps 19.89 against 22.00 ns (10.6 %), the pair 15.83 ns against H(z)'s
21.70 ns; at ss 0 C -10 ps 14.44 against 21.36 ns (47.9 %), and the +10 ps response still at 0.101 of the step at
the run's end (92 cycles after it, the model's own 10 % time plus 2).

Cause, as far as found: the loop constant is right and the static error is not. Against the cycle plant at the
same cycle, both signs at tt follow the model within 0.02 of the step for the first 10 cycles (2.5 ns); from there
the +10 ps response falls steadily below it (-0.012 at cycle 20, -0.059 at 40, -0.107 at 60, -0.177 at its last
cycle, 94: it ends at -0.084 of the step) and the -10 ps one lies up to 0.058 below it and ends 0.014 below; at
ss 0 C the -10 ps response falls below the model in the same way (-0.156 at its last cycle) and the +10 ps one
stays 0.03 to 0.05 above it. A share of the step that grows with vctl's excursion away from the twin is the
static error moving with vctl (at tt by about 1.8 ps over the +10 ps step's 64 mV fall of vctl), which the
model's one detector offset leaves out; it moves one sign's 10 % crossing by a third and, through it, the pair
(15.83 ns against H(z)'s 21.70 ns at tt). The block measurements' K (0.03096 at tt, 28 % above the transistors'
fit) had made up for it at tt by chance (20.5 % on commit 1f4e4ee).

Open: the static error against vctl over the step's excursion, measured at the lock point in the macro (the
factor deck's plateaus give the open loop's error, not the detector's offset), and a plant that uses it.
