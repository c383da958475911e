# Pump split: the node file not found for a transistor's name

Seen: `make pump-sensitivity CORNER=tt_0p70v_25c PUMP_SENS_ARGS="--only N84,N86,N42"` (benches/pfd_sensitivity.py
--pump, the tree before commit 9227327) stopped at its first transistor: 'pump currents: no node file
.../pump_sens_N84_op_nodes.txt (the deck's wrnodev)'. The nominal runs before it had passed.

Cause: meas/pump.py's pump_currents names the node file after its deck (`NAME_nodes.txt`) and checks that every node
of the circuit got a start level; ngspice's wrnodev writes the file under a lower-case name
(pump_sens_n84_op_nodes.txt), so a deck name with an upper-case letter (the transistor's name N84) is not found.
The nominal deck's name was lower case already.

Fix: the split's deck names take the transistor's name in lower case (pump_sens_n84, pump_sens_n84_op); meas/pump.py
is unchanged. The run after it gave every transistor's shift.
