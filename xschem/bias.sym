v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 120 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VDD dir=inout}
L 4 -80 0 -60 0 {}
T {VDD} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
L 4 -80 20 -60 20 {}
T {VSS} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=IBIAS dir=inout}
L 4 -80 40 -60 40 {}
T {IBIAS} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=MODE dir=inout}
L 4 -80 60 -60 60 {}
T {MODE} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=VBP1 dir=inout}
L 4 -80 80 -60 80 {}
T {VBP1} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=VBP1S dir=inout}
L 4 -80 100 -60 100 {}
T {VBP1S} -55 94 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=VBPO1 dir=inout}
L 4 80 0 60 0 {}
T {VBPO1} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=VBP2 dir=inout}
L 4 80 20 60 20 {}
T {VBP2} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=VBP2S dir=inout}
L 4 80 40 60 40 {}
T {VBP2S} 55 34 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=VBPO2 dir=inout}
L 4 80 60 60 60 {}
T {VBPO2} 55 54 0 1 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=VCM dir=inout}
L 4 80 80 60 80 {}
T {VCM} 55 74 0 1 0.2 0.2 {}
T {@symname} -30 -40 0 0 0.25 0.25 {}
T {@name} -30 -60 0 0 0.25 0.25 {}
