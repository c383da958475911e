v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=pmos
format="@name @pinlist @model nfin=@nfin l=@l asej=\{@nfin * 1.458e-15\} adej=\{@nfin * 1.458e-15\} psej=\{@nfin * 1.62e-7\} pdej=\{@nfin * 1.62e-7\}"
template="name=N1 model=pmos_rvt nfin=2 l=21n"
}
V {}
S {}
E {}
L 4 5 -30 5 30 {}
L 4 5 -20 20 -20 {}
L 4 20 -30 20 -20 {}
L 4 5 20 20 20 {}
L 4 20 20 20 30 {}
L 4 -5 -15 -5 15 {}
L 4 -20 0 -5 0 {}
L 4 10 0 20 0 {}
L 4 15 -5 10 0 {}
L 4 15 5 10 0 {}
B 5 17.5 -32.5 22.5 -27.5 {name=d dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=g dir=in}
B 5 17.5 27.5 22.5 32.5 {name=s dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=b dir=in}
T {@name} 25 -45 0 0 0.15 0.15 {}
T {@model nfin=@nfin l=@l} 25 35 0 0 0.12 0.12 {}
