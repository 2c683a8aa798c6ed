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
C {devices/iopin.sym} -600 -100 0 1 {name=p6 lab=DB}
N -600 -100 -540 -100 {lab=DB}
C {devices/lab_pin.sym} -540 -100 0 1 {name=lp6 sig_type=std_logic lab=DB}
C {devices/iopin.sym} -600 -40 0 1 {name=p7 lab=DP}
N -600 -40 -540 -40 {lab=DP}
C {devices/lab_pin.sym} -540 -40 0 1 {name=lp7 sig_type=std_logic lab=DP}
C {devices/iopin.sym} -600 20 0 1 {name=p8 lab=DN}
N -600 20 -540 20 {lab=DN}
C {devices/lab_pin.sym} -540 20 0 1 {name=lp8 sig_type=std_logic lab=DN}
C {devices/iopin.sym} -600 80 0 1 {name=p9 lab=BS}
N -600 80 -540 80 {lab=BS}
C {devices/lab_pin.sym} -540 80 0 1 {name=lp9 sig_type=std_logic lab=BS}
T {DP CHAIN} -60 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MBP1
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l1 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {input buffer, four times the minimum for mismatch} -60 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -230 0 0 {name=MBN1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -260 0 1 {name=l5 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} -20 -230 0 0 {name=l6 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {input buffer} -60 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MBP2
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l10 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {second stage} -60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 110 0 0 {name=MBN2
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 80 0 1 {name=l13 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -20 110 0 0 {name=l14 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 20 140 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 110 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {second stage} -60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 280 0 0 {name=MBP3
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 310 0 1 {name=l17 sig_type=std_logic lab=dpg}
C {devices/lab_pin.sym} -20 280 0 0 {name=l18 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 250 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 280 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {drives the reference inverter's gates} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=MBN3
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 420 0 1 {name=l21 sig_type=std_logic lab=dpg}
C {devices/lab_pin.sym} -20 450 0 0 {name=l22 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 480 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 450 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {drives the reference inverter's gates} -60 490 0 0 0.2 0.2 {}
T {DN CHAIN} 360 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -400 0 0 {name=MBP1B
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -370 0 1 {name=l25 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 400 -400 0 0 {name=l26 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 440 -430 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 -400 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {input buffer, four times the minimum for mismatch} 360 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -230 0 0 {name=MBN1B
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -260 0 1 {name=l29 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 400 -230 0 0 {name=l30 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 440 -200 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 -230 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {input buffer} 360 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -60 0 0 {name=MBP2B
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l33 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 400 -60 0 0 {name=l34 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 440 -90 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 -60 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {second stage} 360 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 110 0 0 {name=MBN2B
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 80 0 1 {name=l37 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 400 110 0 0 {name=l38 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 440 140 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 110 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {second stage} 360 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 280 0 0 {name=MBP3B
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 310 0 1 {name=l41 sig_type=std_logic lab=dng}
C {devices/lab_pin.sym} 400 280 0 0 {name=l42 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 440 250 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 280 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {drives the reference inverter's gates} 360 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 450 0 0 {name=MBN3B
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 420 0 1 {name=l45 sig_type=std_logic lab=dng}
C {devices/lab_pin.sym} 400 450 0 0 {name=l46 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 440 480 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 450 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {drives the reference inverter's gates} 360 490 0 0 0.2 0.2 {}
T {BITSTREAM OUTPUT} 780 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -400 0 0 {name=MSP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -370 0 1 {name=l49 sig_type=std_logic lab=BS}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l50 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 860 -430 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 -400 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {bitstream output, off the DP chain's first node} 780 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -230 0 0 {name=MSN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -260 0 1 {name=l53 sig_type=std_logic lab=BS}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l54 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 860 -200 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 -230 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {bitstream output} 780 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -60 0 0 {name=MSPB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l57 sig_type=std_logic lab=bsd}
C {devices/lab_pin.sym} 820 -60 0 0 {name=l58 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 860 -90 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 -60 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {dummy twin of MSP, equal load on na} 780 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 110 0 0 {name=MSNB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 80 0 1 {name=l61 sig_type=std_logic lab=bsd}
C {devices/lab_pin.sym} 820 110 0 0 {name=l62 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 860 140 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 110 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {dummy twin of MSN} 780 150 0 0 0.2 0.2 {}
T {REFERENCE INVERTERS} 1200 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -400 0 0 {name=MDPP
l=0.13u
w=24u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -370 0 1 {name=l65 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 1240 -400 0 0 {name=l66 sig_type=std_logic lab=dpg}
C {devices/lab_pin.sym} 1280 -430 0 1 {name=l67 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 1280 -400 0 1 {name=l68 sig_type=std_logic lab=VREFP}
T {Vsg is only VREFP, 24 um for under 0.6 kohm at VCM 0.35 V cold} 1200 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -230 0 0 {name=MDPN
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -260 0 1 {name=l69 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 1240 -230 0 0 {name=l70 sig_type=std_logic lab=dpg}
C {devices/lab_pin.sym} 1280 -200 0 1 {name=l71 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 1280 -230 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {6 um for under 0.5 kohm at VCM 0.6 V cold} 1200 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -60 0 0 {name=MDNP
l=0.13u
w=24u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l73 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1240 -60 0 0 {name=l74 sig_type=std_logic lab=dng}
C {devices/lab_pin.sym} 1280 -90 0 1 {name=l75 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 1280 -60 0 1 {name=l76 sig_type=std_logic lab=VREFP}
T {same as the DP pull-up} 1200 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 110 0 0 {name=MDNN
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 80 0 1 {name=l77 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1240 110 0 0 {name=l78 sig_type=std_logic lab=dng}
C {devices/lab_pin.sym} 1280 140 0 1 {name=l79 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 1280 110 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {same as the DP pull-down} 1200 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 280 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1260 250 0 1 {name=l81 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 1260 310 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {route to two DAC resistors} 1200 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 450 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1260 420 0 1 {name=l83 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1260 480 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {route to two DAC resistors} 1200 490 0 0 0.2 0.2 {}
