# tspc_sampler: the bare TSPC sampled well before the clock edge

Seen: with clk wired straight to the nine-transistor TSPC, d had to change about 15 ps before clk's pin
crossing to be taken: at ss_0p665v_100c the decision points (d edge at which the captured value flips) were
-14 ps (rising d) and -17 ps (falling d), setup 21 ps and hold -14 ps by the 10 % clock-to-q push-out rule.
A tap 26 ps before the edge (1/8 period at 4.8 GHz) kept only 5 ps of setup margin, while the hold side had
40 ps. Bigger input devices moved the rising-d point but not the falling-d point (x rises through two pmos).

Cause: the input latch closes as soon as clk starts to rise (Np2 turns off near vdd - |Vtp|), and x must have
settled by then; the window sits where x's settling ends, not on the clock's 50 % point.

Fix: a two-inverter clock buffer inside the cell (2/2 then 3/3 fins) delays the internal clock by about
15 ps, which centres the window: setup 2.6 ps and hold 6.5 ps at ss_0p665v_100c. The refs buffer now sees
4 fins instead of 10 clocked fins.
