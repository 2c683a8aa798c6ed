v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
typed_out_by="xschem/typeout_cmp.py with xschem/sheet.py"
}
V {}
S {}
E {}
B 4 -60 -80 60 80 {fill=false}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VREFP dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VREFN dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VDD dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=VSS dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=D dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=DB dir=inout}
B 5 77.5 -62.5 82.5 -57.5 {name=DP dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=DN dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=BS dir=inout}
L 4 -80 -60 -60 -60 {}
T {VREFP} -55 -66 0 0 0.2 0.2 {}
L 4 -80 -40 -60 -40 {}
T {VREFN} -55 -46 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
T {VDD} -55 -26 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
T {VSS} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
T {D} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
T {DB} -55 34 0 0 0.2 0.2 {}
L 4 80 -60 60 -60 {}
T {DP} 55 -66 0 1 0.2 0.2 {}
L 4 80 -40 60 -40 {}
T {DN} 55 -46 0 1 0.2 0.2 {}
L 4 80 -20 60 -20 {}
T {BS} 55 -26 0 1 0.2 0.2 {}
T {@symname} -30 -105 0 0 0.25 0.25 {}
T {@name} -30 85 0 0 0.25 0.25 {}
