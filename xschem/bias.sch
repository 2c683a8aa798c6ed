v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/typeout.py with xschem/sheet.py: edit those and run xschem/typeout.py again, not this file.} -400 -154 0 0 0.25 0.25 {}
T {Wire loads are estimated at 0.1 fF per um of Metal2 over field: 20 fF on each bias line, which runs to both OTAs.} -400 -116 0 0 0.25 0.25 {}
T {Every NMOS mirror finger is 2 um by 4 um and carries 1.25 uA. Ratios are set by finger count, because narrow fingers carry less current per um in the kit model.} -400 -78 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 60 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 90 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 120 0 0 {name=p3 lab=IBIAS}
C {devices/iopin.sym} -400 150 0 0 {name=p4 lab=MODE}
C {devices/iopin.sym} -400 180 0 0 {name=p5 lab=VBP1}
C {devices/iopin.sym} -400 210 0 0 {name=p6 lab=VBP1S}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=VBPO1}
C {devices/iopin.sym} -400 270 0 0 {name=p8 lab=VBP2}
C {devices/iopin.sym} -400 300 0 0 {name=p9 lab=VBP2S}
C {devices/iopin.sym} -400 330 0 0 {name=p10 lab=VBPO2}
C {devices/iopin.sym} -400 360 0 0 {name=p11 lab=VCM}
T {INPUT DIODE AND MODE INVERTER} 20 10 0 0 0.5 0.5 {}
L 4 0 0 417 0 {dash=8}
L 4 417 0 417 773 {dash=8}
L 4 417 773 0 773 {dash=8}
L 4 0 773 0 0 {dash=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 110 155 0 0 {name=MNIN
l=4u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 130 125 1 0 {name=l1 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 90 155 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 130 185 3 0 {name=l3 sig_type=std_logic lab=VSS}
N 130 155 210 155 {lab=VSS}
C {devices/lab_pin.sym} 210 155 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {10 uA diode, eight 2 um fingers} 50 255 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 110 395 0 0 {name=MMBP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 130 425 3 0 {name=l5 sig_type=std_logic lab=MODEB}
C {devices/lab_pin.sym} 90 395 0 0 {name=l6 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 130 365 1 0 {name=l7 sig_type=std_logic lab=VDD}
N 130 395 210 395 {lab=VDD}
C {devices/lab_pin.sym} 210 395 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {MODE inverter, static} 50 495 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 110 635 0 0 {name=MMBN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 130 605 1 0 {name=l9 sig_type=std_logic lab=MODEB}
C {devices/lab_pin.sym} 90 635 0 0 {name=l10 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 130 665 3 0 {name=l11 sig_type=std_logic lab=VSS}
N 130 635 210 635 {lab=VSS}
C {devices/lab_pin.sym} 210 635 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {MODE inverter, static} 50 735 0 0 0.25 0.25 {}
T {VBP1 LEG: UNIT MASTER, VBP1S SWITCHED LINE} 517 10 0 0 0.5 0.5 {}
L 4 497 0 1127 0 {dash=8}
L 4 1127 0 1127 773 {dash=8}
L 4 1127 773 497 773 {dash=8}
L 4 497 773 497 0 {dash=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 607 155 0 0 {name=MP_VBP1
l=16u
w=32u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 627 185 3 0 {name=l13 sig_type=std_logic lab=VBP1}
C {devices/lab_pin.sym} 587 155 0 0 {name=l14 sig_type=std_logic lab=VBP1}
C {devices/lab_pin.sym} 627 125 1 0 {name=l15 sig_type=std_logic lab=VDD}
N 627 155 707 155 {lab=VDD}
C {devices/lab_pin.sym} 707 155 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {sixteen 2/16 um fingers, 20 uA in both
modes. Four times the unit density's 5
uA, because the tripled first-OTA loads
hang about 40 pF on VBP1 and VBP1S,
which 5 uA took 37 cycles to pull down
after the supply ramp in fast mode} 547 255 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 907 155 0 0 {name=MNA_VBP1
l=4u
w=32u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 927 125 1 0 {name=l17 sig_type=std_logic lab=VBP1}
C {devices/lab_pin.sym} 887 155 0 0 {name=l18 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 927 185 3 0 {name=l19 sig_type=std_logic lab=VSS}
N 927 155 1007 155 {lab=VSS}
C {devices/lab_pin.sym} 1007 155 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {16 fingers, on in both modes} 847 255 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 607 395 0 0 {name=MTN_VBP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 627 365 1 0 {name=l21 sig_type=std_logic lab=VBP1S}
C {devices/lab_pin.sym} 587 395 0 0 {name=l22 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 627 425 3 0 {name=l23 sig_type=std_logic lab=VBP1}
N 627 395 707 395 {lab=VSS}
C {devices/lab_pin.sym} 707 395 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {passes the line in fast mode} 547 495 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 907 395 0 0 {name=MTP_VBP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 927 425 3 0 {name=l25 sig_type=std_logic lab=VBP1S}
C {devices/lab_pin.sym} 887 395 0 0 {name=l26 sig_type=std_logic lab=MODEB}
C {devices/lab_pin.sym} 927 365 1 0 {name=l27 sig_type=std_logic lab=VBP1}
N 927 395 1007 395 {lab=VDD}
C {devices/lab_pin.sym} 1007 395 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {passes the line in fast mode} 847 495 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 607 635 0 0 {name=MOFF_VBP1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 627 665 3 0 {name=l29 sig_type=std_logic lab=VBP1S}
C {devices/lab_pin.sym} 587 635 0 0 {name=l30 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 627 605 1 0 {name=l31 sig_type=std_logic lab=VDD}
N 627 635 707 635 {lab=VDD}
C {devices/lab_pin.sym} 707 635 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {idle quarters off in slow mode} 547 735 0 0 0.25 0.25 {}
T {VBP2 LEG: UNIT MASTER, VBP2S SWITCHED LINE} 1227 10 0 0 0.5 0.5 {}
L 4 1207 0 1837 0 {dash=8}
L 4 1837 0 1837 773 {dash=8}
L 4 1837 773 1207 773 {dash=8}
L 4 1207 773 1207 0 {dash=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1317 155 0 0 {name=MP_VBP2
l=4u
w=4u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1337 185 3 0 {name=l33 sig_type=std_logic lab=VBP2}
C {devices/lab_pin.sym} 1297 155 0 0 {name=l34 sig_type=std_logic lab=VBP2}
C {devices/lab_pin.sym} 1337 125 1 0 {name=l35 sig_type=std_logic lab=VDD}
N 1337 155 1417 155 {lab=VDD}
C {devices/lab_pin.sym} 1417 155 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {four unit PMOS quarters, 5 uA in both
modes} 1257 255 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1617 155 0 0 {name=MNA_VBP2
l=4u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1637 125 1 0 {name=l37 sig_type=std_logic lab=VBP2}
C {devices/lab_pin.sym} 1597 155 0 0 {name=l38 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1637 185 3 0 {name=l39 sig_type=std_logic lab=VSS}
N 1637 155 1717 155 {lab=VSS}
C {devices/lab_pin.sym} 1717 155 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {4 fingers, on in both modes} 1557 255 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1317 395 0 0 {name=MTN_VBP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1337 365 1 0 {name=l41 sig_type=std_logic lab=VBP2S}
C {devices/lab_pin.sym} 1297 395 0 0 {name=l42 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 1337 425 3 0 {name=l43 sig_type=std_logic lab=VBP2}
N 1337 395 1417 395 {lab=VSS}
C {devices/lab_pin.sym} 1417 395 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {passes the line in fast mode} 1257 495 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1617 395 0 0 {name=MTP_VBP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1637 425 3 0 {name=l45 sig_type=std_logic lab=VBP2S}
C {devices/lab_pin.sym} 1597 395 0 0 {name=l46 sig_type=std_logic lab=MODEB}
C {devices/lab_pin.sym} 1637 365 1 0 {name=l47 sig_type=std_logic lab=VBP2}
N 1637 395 1717 395 {lab=VDD}
C {devices/lab_pin.sym} 1717 395 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {passes the line in fast mode} 1557 495 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1317 635 0 0 {name=MOFF_VBP2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1337 665 3 0 {name=l49 sig_type=std_logic lab=VBP2S}
C {devices/lab_pin.sym} 1297 635 0 0 {name=l50 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 1337 605 1 0 {name=l51 sig_type=std_logic lab=VDD}
N 1337 635 1417 635 {lab=VDD}
C {devices/lab_pin.sym} 1417 635 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {idle quarters off in slow mode} 1257 735 0 0 0.25 0.25 {}
T {VBPO1 LEG: OUTPUT-STAGE MASTER} 20 863 0 0 0.5 0.5 {}
L 4 0 853 630 853 {dash=8}
L 4 630 853 630 1386 {dash=8}
L 4 630 1386 0 1386 {dash=8}
L 4 0 1386 0 853 {dash=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 110 1008 0 0 {name=MP_VBPO1
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 130 1038 3 0 {name=l53 sig_type=std_logic lab=VBPO1}
C {devices/lab_pin.sym} 90 1008 0 0 {name=l54 sig_type=std_logic lab=VBPO1}
C {devices/lab_pin.sym} 130 978 1 0 {name=l55 sig_type=std_logic lab=VDD}
N 130 1008 210 1008 {lab=VDD}
C {devices/lab_pin.sym} 210 1008 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {output finger, 5 uA fast, 3.75 uA slow} 50 1108 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 410 1008 0 0 {name=MNA_VBPO1
l=4u
w=6u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 430 978 1 0 {name=l57 sig_type=std_logic lab=VBPO1}
C {devices/lab_pin.sym} 390 1008 0 0 {name=l58 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 430 1038 3 0 {name=l59 sig_type=std_logic lab=VSS}
N 430 1008 510 1008 {lab=VSS}
C {devices/lab_pin.sym} 510 1008 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {leg on in both modes} 350 1108 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 110 1248 0 0 {name=MS_VBPO1
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 130 1218 1 0 {name=l61 sig_type=std_logic lab=VBPO1}
C {devices/lab_pin.sym} 90 1248 0 0 {name=l62 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 130 1278 3 0 {name=l63 sig_type=std_logic lab=S_VBPO1}
N 130 1248 210 1248 {lab=VSS}
C {devices/lab_pin.sym} 210 1248 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {switch, off when MODE low} 50 1348 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 410 1248 0 0 {name=MNB_VBPO1
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 430 1218 1 0 {name=l65 sig_type=std_logic lab=S_VBPO1}
C {devices/lab_pin.sym} 390 1248 0 0 {name=l66 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 430 1278 3 0 {name=l67 sig_type=std_logic lab=VSS}
N 430 1248 510 1248 {lab=VSS}
C {devices/lab_pin.sym} 510 1248 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {leg on in fast mode} 350 1348 0 0 0.25 0.25 {}
T {VBPO2 LEG: OUTPUT-STAGE MASTER} 730 863 0 0 0.5 0.5 {}
L 4 710 853 1340 853 {dash=8}
L 4 1340 853 1340 1386 {dash=8}
L 4 1340 1386 710 1386 {dash=8}
L 4 710 1386 710 853 {dash=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 1008 0 0 {name=MP_VBPO2
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 840 1038 3 0 {name=l69 sig_type=std_logic lab=VBPO2}
C {devices/lab_pin.sym} 800 1008 0 0 {name=l70 sig_type=std_logic lab=VBPO2}
C {devices/lab_pin.sym} 840 978 1 0 {name=l71 sig_type=std_logic lab=VDD}
N 840 1008 920 1008 {lab=VDD}
C {devices/lab_pin.sym} 920 1008 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {output finger, 5 uA fast, 2.5 uA slow} 760 1108 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1008 0 0 {name=MNA_VBPO2
l=4u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 978 1 0 {name=l73 sig_type=std_logic lab=VBPO2}
C {devices/lab_pin.sym} 1100 1008 0 0 {name=l74 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1140 1038 3 0 {name=l75 sig_type=std_logic lab=VSS}
N 1140 1008 1220 1008 {lab=VSS}
C {devices/lab_pin.sym} 1220 1008 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {leg on in both modes} 1060 1108 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1248 0 0 {name=MS_VBPO2
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 840 1218 1 0 {name=l77 sig_type=std_logic lab=VBPO2}
C {devices/lab_pin.sym} 800 1248 0 0 {name=l78 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 840 1278 3 0 {name=l79 sig_type=std_logic lab=S_VBPO2}
N 840 1248 920 1248 {lab=VSS}
C {devices/lab_pin.sym} 920 1248 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {switch, off when MODE low} 760 1348 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1248 0 0 {name=MNB_VBPO2
l=4u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 1218 1 0 {name=l81 sig_type=std_logic lab=S_VBPO2}
C {devices/lab_pin.sym} 1100 1248 0 0 {name=l82 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1140 1278 3 0 {name=l83 sig_type=std_logic lab=VSS}
N 1140 1248 1220 1248 {lab=VSS}
C {devices/lab_pin.sym} 1220 1248 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {leg on in fast mode} 1060 1348 0 0 0.25 0.25 {}
T {VCM REPLICA} 1440 863 0 0 0.5 0.5 {}
L 4 1420 853 1790 853 {dash=8}
L 4 1790 853 1790 1166 {dash=8}
L 4 1790 1166 1420 1166 {dash=8}
L 4 1420 1166 1420 853 {dash=8}
C {ninvs.sym} 1530 1008 0 0 {name=xvcm
w_n=0.5u
l_n=6u
w_p=2u
l_p=16u
}
C {devices/lab_pin.sym} 1530 968 1 0 {name=l85 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1530 1048 3 0 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1550 1048 3 0 {name=l87 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 1490 1008 0 0 {name=l88 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1570 1008 0 1 {name=l89 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1510 968 1 0 {name=l90 sig_type=std_logic lab=VBP1}
C {devices/lab_pin.sym} 1550 968 1 0 {name=l91 sig_type=std_logic lab=VBP1S}
T {first OTA unit, so VCM tracks its first stage} 1470 1128 0 0 0.25 0.25 {}
T {WIRE LOADS (estimated)} 1890 863 0 0 0.5 0.5 {}
L 4 1870 853 2660 853 {dash=8}
L 4 2660 853 2660 1376 {dash=8}
L 4 2660 1376 1870 1376 {dash=8}
L 4 1870 1376 1870 853 {dash=8}
C {sg13g2_pr/cap_cpara.sym} 1960 958 0 0 {name=CWVBP1
model=cparasitic
C=20f
spiceprefix=X
}
C {devices/lab_pin.sym} 1960 928 0 0 {name=l92 sig_type=std_logic lab=VBP1}
C {devices/lab_pin.sym} 1960 988 0 0 {name=l93 sig_type=std_logic lab=VSS}
T {wire VBP1} 1900 1018 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2220 958 0 0 {name=CWVBP1S
model=cparasitic
C=20f
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 928 0 0 {name=l94 sig_type=std_logic lab=VBP1S}
C {devices/lab_pin.sym} 2220 988 0 0 {name=l95 sig_type=std_logic lab=VSS}
T {wire VBP1S} 2160 1018 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2480 958 0 0 {name=CWVBPO1
model=cparasitic
C=20f
spiceprefix=X
}
C {devices/lab_pin.sym} 2480 928 0 0 {name=l96 sig_type=std_logic lab=VBPO1}
C {devices/lab_pin.sym} 2480 988 0 0 {name=l97 sig_type=std_logic lab=VSS}
T {wire VBPO1} 2420 1018 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1960 1118 0 0 {name=CWVBP2
model=cparasitic
C=20f
spiceprefix=X
}
C {devices/lab_pin.sym} 1960 1088 0 0 {name=l98 sig_type=std_logic lab=VBP2}
C {devices/lab_pin.sym} 1960 1148 0 0 {name=l99 sig_type=std_logic lab=VSS}
T {wire VBP2} 1900 1178 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2220 1118 0 0 {name=CWVBP2S
model=cparasitic
C=20f
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 1088 0 0 {name=l100 sig_type=std_logic lab=VBP2S}
C {devices/lab_pin.sym} 2220 1148 0 0 {name=l101 sig_type=std_logic lab=VSS}
T {wire VBP2S} 2160 1178 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2480 1118 0 0 {name=CWVBPO2
model=cparasitic
C=20f
spiceprefix=X
}
C {devices/lab_pin.sym} 2480 1088 0 0 {name=l102 sig_type=std_logic lab=VBPO2}
C {devices/lab_pin.sym} 2480 1148 0 0 {name=l103 sig_type=std_logic lab=VSS}
T {wire VBPO2} 2420 1178 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1960 1278 0 0 {name=CWIBIAS
model=cparasitic
C=20f
spiceprefix=X
}
C {devices/lab_pin.sym} 1960 1248 0 0 {name=l104 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1960 1308 0 0 {name=l105 sig_type=std_logic lab=VSS}
T {wire IBIAS} 1900 1338 0 0 0.25 0.25 {}
