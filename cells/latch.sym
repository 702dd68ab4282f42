v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
T {================================================================
latch.sym  clocked comparator with held output
================================================================} -130 -160 0 0 0.3 0.3 {hide=instance}
T {@symname} -90 -30 0 0 0.3 0.3 {}
T {@name} -90 -50 0 0 0.2 0.2 {}
L 4 -130 -20 130 -20 {}
L 4 -130 140 130 140 {}
L 4 -130 -20 -130 140 {}
L 4 130 -20 130 140 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=VDD dir=inout}
L 4 -150 0 -130 0 {}
T {VDD} -125 -6 0 0 0.15 0.15 {}
B 5 -152.5 17.5 -147.5 22.5 {name=VSS dir=inout}
L 4 -150 20 -130 20 {}
T {VSS} -125 14 0 0 0.15 0.15 {}
B 5 -152.5 37.5 -147.5 42.5 {name=INP dir=in}
L 4 -150 40 -130 40 {}
T {INP} -125 34 0 0 0.15 0.15 {}
B 5 -152.5 57.5 -147.5 62.5 {name=INN dir=in}
L 4 -150 60 -130 60 {}
T {INN} -125 54 0 0 0.15 0.15 {}
B 5 -152.5 77.5 -147.5 82.5 {name=CLK dir=in}
L 4 -150 80 -130 80 {}
T {CLK} -125 74 0 0 0.15 0.15 {}
B 5 -152.5 97.5 -147.5 102.5 {name=RST dir=in}
L 4 -150 100 -130 100 {}
T {RST} -125 94 0 0 0.15 0.15 {}
B 5 147.5 37.5 152.5 42.5 {name=Q dir=out}
L 4 130 40 150 40 {}
T {Q} 110 34 0 0 0.15 0.15 {}
