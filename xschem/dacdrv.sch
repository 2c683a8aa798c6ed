v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/typeout_cmp.py with xschem/sheet.py: edit those and run xschem/typeout_cmp.py again, not this file.} -400 -134 0 0 0.25 0.25 {}
T {Wire loads are estimated at 10 fF on each output, which runs to two DAC resistors, and at 2 fF on every
other net, as in the comparator.} -400 -96 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 60 0 0 {name=p1 lab=VREFP}
C {devices/iopin.sym} -400 90 0 0 {name=p2 lab=VREFN}
C {devices/iopin.sym} -400 120 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -400 150 0 0 {name=p4 lab=VSS}
C {devices/iopin.sym} -400 180 0 0 {name=p5 lab=D}
C {devices/iopin.sym} -400 210 0 0 {name=p6 lab=DB}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=DP}
C {devices/iopin.sym} -400 270 0 0 {name=p8 lab=DN}
C {devices/iopin.sym} -400 300 0 0 {name=p9 lab=BS}
T {DP CHAIN (three inverters from D)} 20 10 0 0 0.5 0.5 {}
L 4 0 0 930 0 {dash=8}
L 4 930 0 930 533 {dash=8}
L 4 930 533 0 533 {dash=8}
L 4 0 533 0 0 {dash=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 110 155 0 0 {name=MBP1
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 130 185 3 0 {name=l1 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 90 155 0 0 {name=l2 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 130 125 1 0 {name=l3 sig_type=std_logic lab=VDD}
N 130 155 210 155 {lab=VDD}
C {devices/lab_pin.sym} 210 155 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {input buffer, four times the minimum for
mismatch} 50 255 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 110 395 0 0 {name=MBN1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 130 365 1 0 {name=l5 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 90 395 0 0 {name=l6 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 130 425 3 0 {name=l7 sig_type=std_logic lab=VSS}
N 130 395 210 395 {lab=VSS}
C {devices/lab_pin.sym} 210 395 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {input buffer} 50 495 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 410 155 0 0 {name=MBP2
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 430 185 3 0 {name=l9 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 390 155 0 0 {name=l10 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 430 125 1 0 {name=l11 sig_type=std_logic lab=VDD}
N 430 155 510 155 {lab=VDD}
C {devices/lab_pin.sym} 510 155 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {second stage} 350 255 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 410 395 0 0 {name=MBN2
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 430 365 1 0 {name=l13 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 390 395 0 0 {name=l14 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 430 425 3 0 {name=l15 sig_type=std_logic lab=VSS}
N 430 395 510 395 {lab=VSS}
C {devices/lab_pin.sym} 510 395 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {second stage} 350 495 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 710 155 0 0 {name=MBP3
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 730 185 3 0 {name=l17 sig_type=std_logic lab=dpg}
C {devices/lab_pin.sym} 690 155 0 0 {name=l18 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 730 125 1 0 {name=l19 sig_type=std_logic lab=VDD}
N 730 155 810 155 {lab=VDD}
C {devices/lab_pin.sym} 810 155 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {drives the reference inverter's gates} 650 255 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 710 395 0 0 {name=MBN3
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 730 365 1 0 {name=l21 sig_type=std_logic lab=dpg}
C {devices/lab_pin.sym} 690 395 0 0 {name=l22 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 730 425 3 0 {name=l23 sig_type=std_logic lab=VSS}
N 730 395 810 395 {lab=VSS}
C {devices/lab_pin.sym} 810 395 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {drives the reference inverter's gates} 650 495 0 0 0.25 0.25 {}
T {DN CHAIN (three inverters from DB)} 1030 10 0 0 0.5 0.5 {}
L 4 1010 0 1940 0 {dash=8}
L 4 1940 0 1940 533 {dash=8}
L 4 1940 533 1010 533 {dash=8}
L 4 1010 533 1010 0 {dash=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 155 0 0 {name=MBP1B
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 185 3 0 {name=l25 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 1100 155 0 0 {name=l26 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 1140 125 1 0 {name=l27 sig_type=std_logic lab=VDD}
N 1140 155 1220 155 {lab=VDD}
C {devices/lab_pin.sym} 1220 155 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {input buffer, four times the minimum for
mismatch} 1060 255 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 395 0 0 {name=MBN1B
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 365 1 0 {name=l29 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 1100 395 0 0 {name=l30 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 1140 425 3 0 {name=l31 sig_type=std_logic lab=VSS}
N 1140 395 1220 395 {lab=VSS}
C {devices/lab_pin.sym} 1220 395 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {input buffer} 1060 495 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 155 0 0 {name=MBP2B
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1440 185 3 0 {name=l33 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1400 155 0 0 {name=l34 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 1440 125 1 0 {name=l35 sig_type=std_logic lab=VDD}
N 1440 155 1520 155 {lab=VDD}
C {devices/lab_pin.sym} 1520 155 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {second stage} 1360 255 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 395 0 0 {name=MBN2B
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1440 365 1 0 {name=l37 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1400 395 0 0 {name=l38 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 1440 425 3 0 {name=l39 sig_type=std_logic lab=VSS}
N 1440 395 1520 395 {lab=VSS}
C {devices/lab_pin.sym} 1520 395 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {second stage} 1360 495 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 155 0 0 {name=MBP3B
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1740 185 3 0 {name=l41 sig_type=std_logic lab=dng}
C {devices/lab_pin.sym} 1700 155 0 0 {name=l42 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1740 125 1 0 {name=l43 sig_type=std_logic lab=VDD}
N 1740 155 1820 155 {lab=VDD}
C {devices/lab_pin.sym} 1820 155 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {drives the reference inverter's gates} 1660 255 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 395 0 0 {name=MBN3B
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1740 365 1 0 {name=l45 sig_type=std_logic lab=dng}
C {devices/lab_pin.sym} 1700 395 0 0 {name=l46 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1740 425 3 0 {name=l47 sig_type=std_logic lab=VSS}
N 1740 395 1820 395 {lab=VSS}
C {devices/lab_pin.sym} 1820 395 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {drives the reference inverter's gates} 1660 495 0 0 0.25 0.25 {}
T {BITSTREAM OUTPUT} 20 623 0 0 0.5 0.5 {}
L 4 0 613 630 613 {dash=8}
L 4 630 613 630 1146 {dash=8}
L 4 630 1146 0 1146 {dash=8}
L 4 0 1146 0 613 {dash=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 110 768 0 0 {name=MSP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 130 798 3 0 {name=l49 sig_type=std_logic lab=BS}
C {devices/lab_pin.sym} 90 768 0 0 {name=l50 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 130 738 1 0 {name=l51 sig_type=std_logic lab=VDD}
N 130 768 210 768 {lab=VDD}
C {devices/lab_pin.sym} 210 768 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {bitstream output, off the DP chain's
first node} 50 868 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 110 1008 0 0 {name=MSN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 130 978 1 0 {name=l53 sig_type=std_logic lab=BS}
C {devices/lab_pin.sym} 90 1008 0 0 {name=l54 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 130 1038 3 0 {name=l55 sig_type=std_logic lab=VSS}
N 130 1008 210 1008 {lab=VSS}
C {devices/lab_pin.sym} 210 1008 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {bitstream output} 50 1108 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 410 768 0 0 {name=MSPB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 430 798 3 0 {name=l57 sig_type=std_logic lab=bsd}
C {devices/lab_pin.sym} 390 768 0 0 {name=l58 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 430 738 1 0 {name=l59 sig_type=std_logic lab=VDD}
N 430 768 510 768 {lab=VDD}
C {devices/lab_pin.sym} 510 768 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {dummy twin of MSP, equal load on na} 350 868 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 410 1008 0 0 {name=MSNB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 430 978 1 0 {name=l61 sig_type=std_logic lab=bsd}
C {devices/lab_pin.sym} 390 1008 0 0 {name=l62 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 430 1038 3 0 {name=l63 sig_type=std_logic lab=VSS}
N 430 1008 510 1008 {lab=VSS}
C {devices/lab_pin.sym} 510 1008 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {dummy twin of MSN} 350 1108 0 0 0.25 0.25 {}
T {REFERENCE INVERTERS (DP, DN)} 730 623 0 0 0.5 0.5 {}
L 4 710 613 1640 613 {dash=8}
L 4 1640 613 1640 1164 {dash=8}
L 4 1640 1164 710 1164 {dash=8}
L 4 710 1164 710 613 {dash=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 768 0 0 {name=MDPP
l=0.13u
w=24u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 840 798 3 0 {name=l65 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 800 768 0 0 {name=l66 sig_type=std_logic lab=dpg}
C {devices/lab_pin.sym} 840 738 1 0 {name=l67 sig_type=std_logic lab=VREFP}
N 840 768 920 768 {lab=VREFP}
C {devices/lab_pin.sym} 920 768 0 1 {name=l68 sig_type=std_logic lab=VREFP}
T {Vsg is only VREFP, 24 um for under 0.6
kohm at VCM 0.35 V cold} 760 868 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1008 0 0 {name=MDPN
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 840 978 1 0 {name=l69 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 800 1008 0 0 {name=l70 sig_type=std_logic lab=dpg}
C {devices/lab_pin.sym} 840 1038 3 0 {name=l71 sig_type=std_logic lab=VREFN}
N 840 1008 920 1008 {lab=VSS}
C {devices/lab_pin.sym} 920 1008 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {6 um for under 0.5 kohm at VCM 0.6 V
cold} 760 1108 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 768 0 0 {name=MDNP
l=0.13u
w=24u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 798 3 0 {name=l73 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1100 768 0 0 {name=l74 sig_type=std_logic lab=dng}
C {devices/lab_pin.sym} 1140 738 1 0 {name=l75 sig_type=std_logic lab=VREFP}
N 1140 768 1220 768 {lab=VREFP}
C {devices/lab_pin.sym} 1220 768 0 1 {name=l76 sig_type=std_logic lab=VREFP}
T {same as the DP pull-up} 1060 868 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1008 0 0 {name=MDNN
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 978 1 0 {name=l77 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1100 1008 0 0 {name=l78 sig_type=std_logic lab=dng}
C {devices/lab_pin.sym} 1140 1038 3 0 {name=l79 sig_type=std_logic lab=VREFN}
N 1140 1008 1220 1008 {lab=VSS}
C {devices/lab_pin.sym} 1220 1008 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {same as the DP pull-down} 1060 1108 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1420 768 0 0 {name=CW1
model=cparasitic
C=10f
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 738 0 0 {name=l81 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 1420 798 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {route to two DAC resistors} 1360 828 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1420 1008 0 0 {name=CW2
model=cparasitic
C=10f
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 978 0 0 {name=l83 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1420 1038 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {route to two DAC resistors} 1360 1068 0 0 0.25 0.25 {}
T {WIRE LOADS (estimated, 2 fF local nets)} 20 1254 0 0 0.5 0.5 {}
L 4 0 1244 1050 1244 {dash=8}
L 4 1050 1244 1050 1607 {dash=8}
L 4 1050 1607 0 1607 {dash=8}
L 4 0 1607 0 1244 {dash=8}
C {sg13g2_pr/cap_cpara.sym} 90 1349 0 0 {name=CW_pa
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 90 1319 0 0 {name=l85 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 90 1379 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {local net} 30 1409 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 350 1349 0 0 {name=CW_pb
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 350 1319 0 0 {name=l87 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 350 1379 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {local net} 290 1409 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 610 1349 0 0 {name=CW_dpg
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 610 1319 0 0 {name=l89 sig_type=std_logic lab=dpg}
C {devices/lab_pin.sym} 610 1379 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {local net} 550 1409 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 870 1349 0 0 {name=CW_na
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 870 1319 0 0 {name=l91 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 870 1379 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {local net} 810 1409 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 90 1509 0 0 {name=CW_nb
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 90 1479 0 0 {name=l93 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 90 1539 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {local net} 30 1569 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 350 1509 0 0 {name=CW_dng
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 350 1479 0 0 {name=l95 sig_type=std_logic lab=dng}
C {devices/lab_pin.sym} 350 1539 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {local net} 290 1569 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 610 1509 0 0 {name=CW_BS
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 610 1479 0 0 {name=l97 sig_type=std_logic lab=BS}
C {devices/lab_pin.sym} 610 1539 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {local net} 550 1569 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 870 1509 0 0 {name=CW_bsd
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 870 1479 0 0 {name=l99 sig_type=std_logic lab=bsd}
C {devices/lab_pin.sym} 870 1539 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {local net} 810 1569 0 0 0.25 0.25 {}
