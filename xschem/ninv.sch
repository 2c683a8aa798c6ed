v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {PMOS load on the bias line, NMOS input. Both sizes are set per instance by the parent cell} -150 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP
l=\{l_p\}
w=\{w_p\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN
l=\{l_n\}
w=\{w_n\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/iopin.sym} 20 -90 0 0 {name=p1 lab=VDD}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} -20 -60 0 1 {name=p2 lab=VBP}
C {devices/iopin.sym} 20 0 0 0 {name=p3 lab=OUT}
N 20 -30 20 30 {lab=OUT}
C {devices/iopin.sym} -20 60 0 1 {name=p4 lab=IN}
C {devices/lab_pin.sym} 20 60 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} 20 90 0 0 {name=p5 lab=VSS}
