* garbled: an element kind that the flattener does not know (a behavioural source inside a cell)
.subckt inv a y vdd vss
Nn1 y a vss vss nmos_rvt nfin=1 l=21n
B1 y 0 v = 0.1
.ends
