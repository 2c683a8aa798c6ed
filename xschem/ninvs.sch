v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Unit inverter in four equal quarters. One quarter stays on in both modes. The other three take their
PMOS gate from the switched bias line and reach the output through an NMOS switch that MODE opens, so slow
mode runs one quarter at the fast-mode current density and VCM does not move with MODE. The idle NMOS quarters
keep their source grounded: their drain falls to ground and the open switch leaks at zero gate-source voltage,
nearly independent of the output} -200 -190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP
l=\{l_p\}
w=\{w_p\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {quarter, always on} 40 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=MPS
l=\{l_p\}
w=\{3*w_p\}
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {three quarters, off in slow mode} 240 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN
l=\{l_n\}
w=\{w_n\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {quarter, always on} 40 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=MNS
l=\{l_n\}
w=\{3*w_n\}
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {three quarters, off in slow mode} 240 90 0 0 0.2 0.2 {}
C {devices/iopin.sym} 20 -90 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 20 90 0 0 {name=p2 lab=VSS}
C {devices/lab_pin.sym} 220 90 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=MSW
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {switch, about 7 mV at 3.75 uA at ss and 1.08 V} 440 90 0 0 0.2 0.2 {}
C {devices/iopin.sym} 380 60 0 1 {name=p3 lab=MODE}
C {devices/lab_pin.sym} 420 30 0 1 {name=l10 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 420 90 0 1 {name=l11 sig_type=std_logic lab=DS}
C {devices/lab_pin.sym} 420 60 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -20 60 0 1 {name=p4 lab=IN}
C {devices/iopin.sym} 20 0 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} -20 -60 0 1 {name=p6 lab=VBP}
C {devices/iopin.sym} 180 -60 0 1 {name=p7 lab=VBPS}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -90 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l4 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 220 30 0 1 {name=l5 sig_type=std_logic lab=DS}
N 20 -30 20 30 {lab=OUT}
C {devices/lab_pin.sym} 20 60 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 60 0 0 {name=l7 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 220 60 0 1 {name=l8 sig_type=std_logic lab=VSS}
