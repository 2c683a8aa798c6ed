v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
typed_out_by="xschem/typeout.py with xschem/sheet.py"
}
V {}
S {}
E {}
B 4 -60 -100 60 100 {fill=false}
B 5 -82.5 -82.5 -77.5 -77.5 {name=VDD dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VSS dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=INP dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INN dir=inout}
B 5 77.5 -82.5 82.5 -77.5 {name=OUTP dir=inout}
B 5 77.5 -62.5 82.5 -57.5 {name=OUTN dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=VBP dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=VBPS dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=VBPO dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=MODE dir=inout}
L 4 -80 -80 -60 -80 {}
T {VDD} -55 -86 0 0 0.2 0.2 {}
L 4 -80 -60 -60 -60 {}
T {VSS} -55 -66 0 0 0.2 0.2 {}
L 4 -80 -40 -60 -40 {}
T {INP} -55 -46 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
T {INN} -55 -26 0 0 0.2 0.2 {}
L 4 80 -80 60 -80 {}
T {OUTP} 55 -86 0 1 0.2 0.2 {}
L 4 80 -60 60 -60 {}
T {OUTN} 55 -66 0 1 0.2 0.2 {}
L 4 -80 0 -60 0 {}
T {VBP} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
T {VBPS} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
T {VBPO} -55 34 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
T {MODE} -55 54 0 0 0.2 0.2 {}
T {@symname} -30 -125 0 0 0.25 0.25 {}
T {@name} -30 105 0 0 0.25 0.25 {}
