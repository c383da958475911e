# The operating point of a kit buffer that drives a load fails

Seen: a bench with the clock driven through BUFx4_ASAP7_75t_R (the kit's netlist with its parasitics, as signoff
supplies it) into a load of BSIM-CMG transistors ends with "Transient op failed, timestep too small", every node NaN,
after gmin and source stepping fail. The same buffer with its output open, or with a 1 fF capacitor alone, solves;
with an inverter and 1 fF behind it, or a 1 MOhm resistor to ground, it does not. Raising gmin, rshunt, gear
integration, more gmin steps and KLU did not help.

Cause: the DC solution of the kit buffer's parasitic network with the OSDI BSIM-CMG devices does not converge from
ngspice's starting guess; it is a convergence failure of the operating point, not of the circuit.

Fix: the benches skip the operating point (`tran ... uic`): the supply is up from t = 0, every other node starts at
0 V or at its `.ic` level, and the first nanosecond of each run settles the circuit. The benches' figures are taken
well after that.
