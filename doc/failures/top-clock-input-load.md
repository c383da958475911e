# top: the clock's two sides carried unequal loads

Seen: in patap_top, ck_p drives the input stage's p input (12 fins of gate) and the divider tspc_div8's clock
gate (4 fins: the 2-fin pmos and the 2-fin nmos of its nand2); ck_n drives only the input stage's n input (12
fins). In patap, whose reference input is the clock input, each side also drives the reference stage: 28 fins on
ck_p against 24 on ck_n. The divider's clk draws 0.2210 fF (charge over one 15 ps edge divided by vdd, tt 0.7 V
25 C, cwire 0.15 fF; schematic), so ck_p's kit buffer drove that much more than ck_n's, and the differential
clock into the line's input stage had one side slower than the other.

Cause: the divider hangs on one side of a differential clock, and no twin of its load stood on the other,
against the rule that every tap sees the same load (patap blocks and ports, Rules that every block keeps).

Fix: a leaf cell div_load, the divider's clock-input gate as it runs (rstb high: the nand2 and the inverter that
it drives), on ck_n (xckn_load in patap_top). Its clk draws 0.2210 fF too (the same deck, both cells side by
side), so each side of the clock now carries 16 fins of gate in patap_top and 28 in patap. The benches that
simulate patap_top list the cell (loop through the library, model, step, mismatch, logic in their cells).

Measured with the replicas' cscale fix of the same commit, at ss 0.665 V 100 C, commit 1f4e4ee against commit
2f1f19d (schematic): bench loop's static_error_ps 1.37 -> 0.788 and bench mismatch's spacing_nominal_ps 4.871 ->
4.369 (both fixes together; the runs are named in the note on the replicas' capacitors).
