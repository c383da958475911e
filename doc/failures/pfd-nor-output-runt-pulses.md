# pfd: runt output pulses when the reset outran a NOR output stage

Seen (a development deck of the PFD alone: ref and fb from kit buffers and phase buffers with the 20 fF replica load,
each output loading an inverter of 12 + 12 fins of lvt gate, tt): a trial cell whose outputs were gates of the set
node and the reset (up = NOR(X, rst), upb = NAND(NOT X, NOT rst)) and whose reset was an inverting C-element of the
two set nodes (pmos stack 6 fins) gave up and dn pulses that peaked at 0.41 and 0.43 V, never reaching vdd, at zero
phase error; the pump's switch gates behind them did not switch.

Cause: up rose through two pmos in series (the rst device and the X device) into the pump's input load; once the
C-element was sized for a short reset (about 15 ps from X to rst), rst pulled up down again before the series pair
had charged it. A pulse that does not reach the switches' threshold is a dead zone.

Not kept: the output stage was changed to one inverter from the set node (up) and a transmission gate (upb), which
charge the load through one device each; with them the overlap is the reset loop's delay and every pulse is full.
