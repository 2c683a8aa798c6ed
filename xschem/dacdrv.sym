v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -120 60 -120 {}
L 4 -60 120 60 120 {}
L 4 -60 -120 -60 120 {}
L 4 60 -120 60 120 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=VREFP dir=inout}
B 5 -82.5 -82.5 -77.5 -77.5 {name=VREFN dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VDD dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VSS dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=D dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=DB dir=inout}
B 5 77.5 -102.5 82.5 -97.5 {name=DP dir=inout}
B 5 77.5 -82.5 82.5 -77.5 {name=DN dir=inout}
B 5 77.5 -62.5 82.5 -57.5 {name=BS dir=inout}
L 4 -80 -100 -60 -100 {}
T {VREFP} -55 -105 0 0 0.15 0.15 {}
L 4 -80 -80 -60 -80 {}
T {VREFN} -55 -85 0 0 0.15 0.15 {}
L 4 -80 -60 -60 -60 {}
T {VDD} -55 -65 0 0 0.15 0.15 {}
L 4 -80 -40 -60 -40 {}
T {VSS} -55 -45 0 0 0.15 0.15 {}
L 4 -80 -20 -60 -20 {}
T {D} -55 -25 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
T {DB} -55 -5 0 0 0.15 0.15 {}
L 4 60 -100 80 -100 {}
T {DP} 55 -105 0 1 0.15 0.15 {}
L 4 60 -80 80 -80 {}
T {DN} 55 -85 0 1 0.15 0.15 {}
L 4 60 -60 80 -60 {}
T {BS} 55 -65 0 1 0.15 0.15 {}
T {dacdrv} -20 -145 0 0 0.2 0.2 {}
T {@name} -20 125 0 0 0.2 0.2 {}
