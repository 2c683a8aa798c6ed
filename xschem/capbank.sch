v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Unit C, always in the loop} -60 -110 0 0 0.3 0.3 {}
T {3C as three units, top plates on MID so its substrate load stays small} 160 -110 0 0 0.3 0.3 {}
T {Slow-mode switch at the virtual ground} 560 -150 0 0 0.3 0.3 {}
T {0.5 um NMOS has the lowest Ron per width at ss -40 C, since shorter devices carry a higher Vt.
40 um keeps the bank's series time constant below 1% of Ts up to VCM 0.6 V there} 560 -130 0 0 0.2 0.2 {}
T {0.2 um PMOS, about a quarter of the conductance at VCM 0.6 V} 760 70 0 0 0.2 0.2 {}
T {MODE inverter, drives only the NMOS gate} 1000 -170 0 0 0.3 0.3 {}
T {Second integrator: 35 um units with 10 um switches}  -60 230 0 0 0.3 0.3 {}
T {Wire loads: 25 fF on A, MID and B (about 250 um of Metal3 and Metal4 across a 150 um bank)} -60 180 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CU
model=cap_cmim
w=\{unit_w\}
l=\{unit_l\}
m=1
spiceprefix=X
}
T {unit, 7.35 pF at 70 um} 20 -10 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 -30 0 1 {name=p1 lab=A}
C {devices/iopin.sym} 0 30 0 1 {name=p2 lab=B}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CS1
model=cap_cmim
w=\{unit_w\}
l=\{unit_l\}
m=1
spiceprefix=X
}
T {same unit} 220 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l1 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 200 30 0 0 {name=l2 sig_type=std_logic lab=B}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CS2
model=cap_cmim
w=\{unit_w\}
l=\{unit_l\}
m=1
spiceprefix=X
}
T {same unit} 320 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l3 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 300 30 0 0 {name=l4 sig_type=std_logic lab=B}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CS3
model=cap_cmim
w=\{unit_w\}
l=\{unit_l\}
m=1
spiceprefix=X
}
T {same unit} 420 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l5 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 400 30 0 0 {name=l6 sig_type=std_logic lab=B}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MSN
l=\{swn_l\}
w=\{swn_w\}
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l7 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 580 0 0 0 {name=l8 sig_type=std_logic lab=MODEB}
C {devices/lab_pin.sym} 620 30 0 1 {name=l9 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 620 0 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MSP
l=\{swp_l\}
w=\{swp_w\}
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l11 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 780 0 0 0 {name=l12 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 820 30 0 1 {name=l13 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 820 0 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -60 0 0 {name=MIP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {static, minimum length} 1040 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 60 0 0 {name=MIN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {static, minimum length} 1040 50 0 0 0.2 0.2 {}
C {devices/iopin.sym} 1020 -90 0 0 {name=p3 lab=VDD}
C {devices/lab_pin.sym} 1020 -60 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} 980 -60 0 1 {name=p4 lab=MODE}
C {devices/lab_pin.sym} 980 60 0 0 {name=l16 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l17 sig_type=std_logic lab=MODEB}
N 1020 -30 1020 30 {lab=MODEB}
C {devices/lab_pin.sym} 1020 60 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} 1020 90 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 120 0 0 {name=CWA
model=cparasitic
C=25f
spiceprefix=X
}
C {devices/lab_pin.sym} 0 90 0 0 {name=l20 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 0 150 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 120 0 0 {name=CWMID
model=cparasitic
C=25f
spiceprefix=X
}
C {devices/lab_pin.sym} 200 90 0 0 {name=l22 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 200 150 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 120 0 0 {name=CWB
model=cparasitic
C=25f
spiceprefix=X
}
C {devices/lab_pin.sym} 300 90 0 0 {name=l24 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 300 150 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MTN
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {Fast-mode tie of MID to B. It shorts the idle 3C, so MID never floats at DC} 1160 -110 0 0 0.2 0.2 {}
T {small, only holds DC} 1240 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l26 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l27 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l28 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l29 sig_type=std_logic lab=VSS}
