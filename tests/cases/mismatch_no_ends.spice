* garbled: a subcircuit without its .ends
.subckt inv a y vdd vss
Nn1 y a vss vss nmos_rvt nfin=1 l=21n
