# Pump: the dum follower with 100 fF on dum, at the fast corner

Seen: with C1 lowered to 120 fF x cscale and the pump's follower capacitor Cd to 100 fF x cscale (so that no
capacitor of the pump exceeds C1), the model bench at ff_0p735v_0c (`signoff sim signoff/patap.toml model --corner
ff_0p735v_0c`, schematic) measured the detector's charge per second of phase error at 34.0 uA at code 12, 0.60 x
I_CP (1.39 x at tt, 1.04 x at ff 100 C in the same runs), and the model's least bandwidth fell to 10.3 MHz there.
The detector's decks run again alone on that run's netlist, 24 cycles to settle and 8 measured, shifts -5 / 0 /
+5 ps at vctl 0.35 V (ngspice on copies of the bench's decks): charge per cycle -0.81 / +1.36 / +3.19 x 1e-16 C
with Cd = 100 fF (40 uA, 0.7 x I_CP, asymmetric, an offset of about -3.4 ps), and -3.75 / -0.01 / +3.77 x 1e-16 C
with Cd = 200 fF (75 uA, 1.32 x I_CP, symmetric, offset 0.0 ps); with 8 cycles to settle the 100 fF case had not
settled either.

Cause: Cd is the dominant pole of the follower A2 that holds dum at vctl; at 100 fF, with the fast corner's
devices, the follower's loop is too fast for its second pole and dum does not hold while up or dn alone is on, so
the charge that px and ny share with vctl at each turn-on depends on the pulse's sign (not re-simulated at the
follower itself: the detector's figures above are what was run).

Fix: Cd back to 200 fF x cscale, and C1 = 200 fF x cscale (not 120 fF), so that no capacitor of the pump exceeds
the filter's; the bandwidth at the slow rates comes from the rate-aware trim and from C1 200 fF against 250 fF.
