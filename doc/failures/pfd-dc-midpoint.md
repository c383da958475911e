# pfd: DC operating point at the midpoint of the reset loop

Seen: the operating point of the first pfd (ref = fb = 0) had both flip-flop outputs at about 0.38 V and the
reset chain half on; with kit buffers in front, ngspice then failed to find an operating point at all.
Cause: q -> NAND -> reset chain -> NOR -> q is an odd (inverting) loop, so it has an analog equilibrium at the
midpoint whenever the slave holds s = 0; the slave keeper inverter, with its threshold below that midpoint,
allowed exactly that state.
Fix: the slave keeper inverter has a weak long NMOS (nfin 1, l 42n) and a nfin 2 PMOS; its high threshold makes
s = 1, q = 0 the only consistent state, and the operating point is digital.
