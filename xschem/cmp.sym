v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 -60 100 60 100 {}
L 4 -60 -100 -60 100 {}
L 4 60 -100 60 100 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=VDD dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VSS dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=INP dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INN dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=CLK dir=inout}
B 5 77.5 -82.5 82.5 -77.5 {name=Q dir=inout}
B 5 77.5 -62.5 82.5 -57.5 {name=QB dir=inout}
L 4 -80 -80 -60 -80 {}
T {VDD} -55 -85 0 0 0.15 0.15 {}
L 4 -80 -60 -60 -60 {}
T {VSS} -55 -65 0 0 0.15 0.15 {}
L 4 -80 -40 -60 -40 {}
T {INP} -55 -45 0 0 0.15 0.15 {}
L 4 -80 -20 -60 -20 {}
T {INN} -55 -25 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
T {CLK} -55 -5 0 0 0.15 0.15 {}
L 4 60 -80 80 -80 {}
T {Q} 55 -85 0 1 0.15 0.15 {}
L 4 60 -60 80 -60 {}
T {QB} 55 -65 0 1 0.15 0.15 {}
T {cmp} -20 -125 0 0 0.2 0.2 {}
T {@name} -20 105 0 0 0.2 0.2 {}
