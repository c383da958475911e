* A small hand-written netlist for tests/test_mismatch.py: two leaf cells, a level above, and a kit-like cell
* that the flattener must keep as an instance line.
.subckt inv a y vdd vss
Np1 y a vdd vdd pmos_slvt nfin=2 l=21n asej={2 * 1.458e-15}
Nn1 y a vss vss nmos_slvt nfin=2 l=21n
Cw1 y vss {cwire} m=1
.ends
.subckt buf2 a y vdd vss
Xi1 a mid vdd vss inv
Xi2 mid y
+ vdd vss inv
Cw mid vss 1f
.ends
.subckt top in out vdd vss
xb in out vdd vss buf2
xskip in dead vdd vss inv
xk vss vdd out kout KITCELL_X1
.ends top
