v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/typeout_cmp.py: edit that script and run it again, not this file.} -600 -700 0 0 0.3 0.3 {}
T {Wire loads are estimated at 10 fF on each output, which runs to two DAC resistors.} -600 -620 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -400 0 1 {name=p1 lab=VREFP}
N -600 -400 -540 -400 {lab=VREFP}
C {devices/lab_pin.sym} -540 -400 0 1 {name=lp1 sig_type=std_logic lab=VREFP}
C {devices/iopin.sym} -600 -340 0 1 {name=p2 lab=VREFN}
N -600 -340 -540 -340 {lab=VREFN}
C {devices/lab_pin.sym} -540 -340 0 1 {name=lp2 sig_type=std_logic lab=VREFN}
C {devices/iopin.sym} -600 -280 0 1 {name=p3 lab=VDD}
N -600 -280 -540 -280 {lab=VDD}
C {devices/lab_pin.sym} -540 -280 0 1 {name=lp3 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} -600 -220 0 1 {name=p4 lab=VSS}
N -600 -220 -540 -220 {lab=VSS}
C {devices/lab_pin.sym} -540 -220 0 1 {name=lp4 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -600 -160 0 1 {name=p5 lab=D}
N -600 -160 -540 -160 {lab=D}
C {devices/lab_pin.sym} -540 -160 0 1 {name=lp5 sig_type=std_logic lab=D}
C {devices/iopin.sym} -600 -100 0 1 {name=p6 lab=DP}
N -600 -100 -540 -100 {lab=DP}
C {devices/lab_pin.sym} -540 -100 0 1 {name=lp6 sig_type=std_logic lab=DP}
C {devices/iopin.sym} -600 -40 0 1 {name=p7 lab=DN}
N -600 -40 -540 -40 {lab=DN}
C {devices/lab_pin.sym} -540 -40 0 1 {name=lp7 sig_type=std_logic lab=DN}
T {INPUT BUFFER} -60 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MBP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l1 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {input buffer, light load on Q} -60 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -230 0 0 {name=MBN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -260 0 1 {name=l5 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} -20 -230 0 0 {name=l6 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {input buffer} -60 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MBP2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 sig_type=std_logic lab=dd}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l10 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {drives the DN driver gates} -60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 110 0 0 {name=MBN2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 80 0 1 {name=l13 sig_type=std_logic lab=dd}
C {devices/lab_pin.sym} -20 110 0 0 {name=l14 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 20 140 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 110 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {drives the DN driver gates} -60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 280 0 0 {name=MBP3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 310 0 1 {name=l17 sig_type=std_logic lab=de}
C {devices/lab_pin.sym} -20 280 0 0 {name=l18 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 20 250 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 280 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {twin of the DN buffer, drives the DP driver} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=MBN3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 420 0 1 {name=l21 sig_type=std_logic lab=de}
C {devices/lab_pin.sym} -20 450 0 0 {name=l22 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 20 480 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 450 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {twin of the DN buffer} -60 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 620 0 0 {name=MBP4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 650 0 1 {name=l25 sig_type=std_logic lab=dpg}
C {devices/lab_pin.sym} -20 620 0 0 {name=l26 sig_type=std_logic lab=de}
C {devices/lab_pin.sym} 20 590 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 620 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {DP gates, one stage more for the inversion} -60 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 790 0 0 {name=MBN4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 760 0 1 {name=l29 sig_type=std_logic lab=dpg}
C {devices/lab_pin.sym} -20 790 0 0 {name=l30 sig_type=std_logic lab=de}
C {devices/lab_pin.sym} 20 820 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 790 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {DP gates} -60 830 0 0 0.2 0.2 {}
T {REFERENCE INVERTERS} 360 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -400 0 0 {name=MDPP
l=0.13u
w=24u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -370 0 1 {name=l33 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 400 -400 0 0 {name=l34 sig_type=std_logic lab=dpg}
C {devices/lab_pin.sym} 440 -430 0 1 {name=l35 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 440 -400 0 1 {name=l36 sig_type=std_logic lab=VREFP}
T {Vsg is only VREFP, 24 um for under 0.6 kohm at VCM 0.35 V cold} 360 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -230 0 0 {name=MDPN
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -260 0 1 {name=l37 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 400 -230 0 0 {name=l38 sig_type=std_logic lab=dpg}
C {devices/lab_pin.sym} 440 -200 0 1 {name=l39 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 440 -230 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {6 um for under 0.5 kohm at VCM 0.6 V cold} 360 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -60 0 0 {name=MDNP
l=0.13u
w=24u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l41 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 400 -60 0 0 {name=l42 sig_type=std_logic lab=dd}
C {devices/lab_pin.sym} 440 -90 0 1 {name=l43 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 440 -60 0 1 {name=l44 sig_type=std_logic lab=VREFP}
T {same as the DP pull-up} 360 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 110 0 0 {name=MDNN
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 80 0 1 {name=l45 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 400 110 0 0 {name=l46 sig_type=std_logic lab=dd}
C {devices/lab_pin.sym} 440 140 0 1 {name=l47 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 440 110 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {same as the DP pull-down} 360 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 280 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 420 250 0 1 {name=l49 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 420 310 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {route to two DAC resistors} 360 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 450 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 420 420 0 1 {name=l51 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 420 480 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {route to two DAC resistors} 360 490 0 0 0.2 0.2 {}
