v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 100 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 130 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 160 0 0 {name=p3 lab=IBIAS}
C {devices/iopin.sym} -300 190 0 0 {name=p4 lab=MODE}
C {devices/iopin.sym} -300 220 0 0 {name=p5 lab=VBP1}
C {devices/iopin.sym} -300 250 0 0 {name=p6 lab=VBP1S}
C {devices/iopin.sym} -300 280 0 0 {name=p7 lab=VBPO1}
C {devices/iopin.sym} -300 310 0 0 {name=p8 lab=VBP2}
C {devices/iopin.sym} -300 340 0 0 {name=p9 lab=VBP2S}
C {devices/iopin.sym} -300 370 0 0 {name=p10 lab=VBPO2}
C {devices/iopin.sym} -300 400 0 0 {name=p11 lab=VCM}
T {Wire loads are estimated at 0.1 fF per um of Metal2 over field: 20 fF on each bias line, which runs to both OTAs.} -300 -60 0 0 0.25 0.25 {}
T {Every NMOS mirror finger is 2 um by 4 um and carries 1.25 uA. Ratios are set by finger count, because narrow fingers carry less current per um in the kit model.} -300 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MNIN
l=4u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 70 0 1 {name=l1 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 120 130 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 100 0 0 {name=l3 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 120 100 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {10 uA diode, eight 2 um fingers} 40 150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 100 0 0 {name=MMBP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 70 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 130 0 1 {name=l6 sig_type=std_logic lab=MODEB}
C {devices/lab_pin.sym} 400 100 0 0 {name=l7 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 440 100 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {MODE inverter, static} 360 150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 100 0 0 {name=MMBN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 760 70 0 1 {name=l9 sig_type=std_logic lab=MODEB}
C {devices/lab_pin.sym} 760 130 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 100 0 0 {name=l11 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 760 100 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {MODE inverter, static} 680 150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 100 0 0 {name=MP_VBP1
l=4u
w=4u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 70 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 130 0 1 {name=l14 sig_type=std_logic lab=VBP1}
C {devices/lab_pin.sym} 1040 100 0 0 {name=l15 sig_type=std_logic lab=VBP1}
C {devices/lab_pin.sym} 1080 100 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {four unit PMOS quarters, 5 uA in both modes} 1000 150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 100 0 0 {name=MNA_VBP1
l=4u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1400 70 0 1 {name=l17 sig_type=std_logic lab=VBP1}
C {devices/lab_pin.sym} 1400 130 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1360 100 0 0 {name=l19 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1400 100 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {four fingers, on in both modes} 1320 150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 100 0 0 {name=MTN_VBP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 70 0 1 {name=l21 sig_type=std_logic lab=VBP1S}
C {devices/lab_pin.sym} 1720 130 0 1 {name=l22 sig_type=std_logic lab=VBP1}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l23 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 1720 100 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {passes the line in fast mode} 1640 150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 360 0 0 {name=MTP_VBP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 330 0 1 {name=l25 sig_type=std_logic lab=VBP1}
C {devices/lab_pin.sym} 120 390 0 1 {name=l26 sig_type=std_logic lab=VBP1S}
C {devices/lab_pin.sym} 80 360 0 0 {name=l27 sig_type=std_logic lab=MODEB}
C {devices/lab_pin.sym} 120 360 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {passes the line in fast mode} 40 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 360 0 0 {name=MOFF_VBP1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 330 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 390 0 1 {name=l30 sig_type=std_logic lab=VBP1S}
C {devices/lab_pin.sym} 400 360 0 0 {name=l31 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 440 360 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {idle quarters off in slow mode} 360 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 360 0 0 {name=MP_VBP2
l=4u
w=4u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 760 330 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 390 0 1 {name=l34 sig_type=std_logic lab=VBP2}
C {devices/lab_pin.sym} 720 360 0 0 {name=l35 sig_type=std_logic lab=VBP2}
C {devices/lab_pin.sym} 760 360 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {four unit PMOS quarters, 5 uA in both modes} 680 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 360 0 0 {name=MNA_VBP2
l=4u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 330 0 1 {name=l37 sig_type=std_logic lab=VBP2}
C {devices/lab_pin.sym} 1080 390 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1040 360 0 0 {name=l39 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1080 360 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {four fingers, on in both modes} 1000 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 360 0 0 {name=MTN_VBP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1400 330 0 1 {name=l41 sig_type=std_logic lab=VBP2S}
C {devices/lab_pin.sym} 1400 390 0 1 {name=l42 sig_type=std_logic lab=VBP2}
C {devices/lab_pin.sym} 1360 360 0 0 {name=l43 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 1400 360 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {passes the line in fast mode} 1320 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 360 0 0 {name=MTP_VBP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 330 0 1 {name=l45 sig_type=std_logic lab=VBP2}
C {devices/lab_pin.sym} 1720 390 0 1 {name=l46 sig_type=std_logic lab=VBP2S}
C {devices/lab_pin.sym} 1680 360 0 0 {name=l47 sig_type=std_logic lab=MODEB}
C {devices/lab_pin.sym} 1720 360 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {passes the line in fast mode} 1640 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 620 0 0 {name=MOFF_VBP2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 590 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 650 0 1 {name=l50 sig_type=std_logic lab=VBP2S}
C {devices/lab_pin.sym} 80 620 0 0 {name=l51 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 120 620 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {idle quarters off in slow mode} 40 670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 620 0 0 {name=MP_VBPO1
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 590 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 650 0 1 {name=l54 sig_type=std_logic lab=VBPO1}
C {devices/lab_pin.sym} 400 620 0 0 {name=l55 sig_type=std_logic lab=VBPO1}
C {devices/lab_pin.sym} 440 620 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {output finger, 5 uA fast, 3.75 uA slow} 360 670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 620 0 0 {name=MNA_VBPO1
l=4u
w=6u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 760 590 0 1 {name=l57 sig_type=std_logic lab=VBPO1}
C {devices/lab_pin.sym} 760 650 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 620 0 0 {name=l59 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 760 620 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {leg on in both modes} 680 670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 620 0 0 {name=MS_VBPO1
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 590 0 1 {name=l61 sig_type=std_logic lab=VBPO1}
C {devices/lab_pin.sym} 1080 650 0 1 {name=l62 sig_type=std_logic lab=S_VBPO1}
C {devices/lab_pin.sym} 1040 620 0 0 {name=l63 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 1080 620 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {switch, off when MODE low} 1000 670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 620 0 0 {name=MNB_VBPO1
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1400 590 0 1 {name=l65 sig_type=std_logic lab=S_VBPO1}
C {devices/lab_pin.sym} 1400 650 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1360 620 0 0 {name=l67 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1400 620 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {leg on in fast mode} 1320 670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 620 0 0 {name=MP_VBPO2
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 590 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 650 0 1 {name=l70 sig_type=std_logic lab=VBPO2}
C {devices/lab_pin.sym} 1680 620 0 0 {name=l71 sig_type=std_logic lab=VBPO2}
C {devices/lab_pin.sym} 1720 620 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {output finger, 5 uA fast, 2.5 uA slow} 1640 670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 880 0 0 {name=MNA_VBPO2
l=4u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 850 0 1 {name=l73 sig_type=std_logic lab=VBPO2}
C {devices/lab_pin.sym} 120 910 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 880 0 0 {name=l75 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 120 880 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {leg on in both modes} 40 930 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 880 0 0 {name=MS_VBPO2
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 850 0 1 {name=l77 sig_type=std_logic lab=VBPO2}
C {devices/lab_pin.sym} 440 910 0 1 {name=l78 sig_type=std_logic lab=S_VBPO2}
C {devices/lab_pin.sym} 400 880 0 0 {name=l79 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 440 880 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {switch, off when MODE low} 360 930 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 880 0 0 {name=MNB_VBPO2
l=4u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 760 850 0 1 {name=l81 sig_type=std_logic lab=S_VBPO2}
C {devices/lab_pin.sym} 760 910 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 880 0 0 {name=l83 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 760 880 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {leg on in fast mode} 680 930 0 0 0.25 0.25 {}
C {ninvs.sym} 1060 880 0 0 {name=xvcm w_n=0.5u l_n=6u w_p=1u l_p=4u}
C {devices/lab_pin.sym} 1060 840 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 920 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 920 0 1 {name=l87 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 1020 880 0 0 {name=l88 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1100 880 0 1 {name=l89 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1040 840 0 0 {name=l90 sig_type=std_logic lab=VBP1}
C {devices/lab_pin.sym} 1080 840 0 1 {name=l91 sig_type=std_logic lab=VBP1S}
T {first OTA unit, so VCM tracks its first stage} 1000 940 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1380 880 0 0 {name=CWVBP1 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1380 850 0 0 {name=l92 sig_type=std_logic lab=VBP1}
C {devices/lab_pin.sym} 1380 910 0 0 {name=l93 sig_type=std_logic lab=VSS}
T {wire VBP1} 1320 930 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1700 880 0 0 {name=CWVBP1S model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1700 850 0 0 {name=l94 sig_type=std_logic lab=VBP1S}
C {devices/lab_pin.sym} 1700 910 0 0 {name=l95 sig_type=std_logic lab=VSS}
T {wire VBP1S} 1640 930 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 100 1140 0 0 {name=CWVBPO1 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 100 1110 0 0 {name=l96 sig_type=std_logic lab=VBPO1}
C {devices/lab_pin.sym} 100 1170 0 0 {name=l97 sig_type=std_logic lab=VSS}
T {wire VBPO1} 40 1190 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 420 1140 0 0 {name=CWVBP2 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 420 1110 0 0 {name=l98 sig_type=std_logic lab=VBP2}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l99 sig_type=std_logic lab=VSS}
T {wire VBP2} 360 1190 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 740 1140 0 0 {name=CWVBP2S model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 740 1110 0 0 {name=l100 sig_type=std_logic lab=VBP2S}
C {devices/lab_pin.sym} 740 1170 0 0 {name=l101 sig_type=std_logic lab=VSS}
T {wire VBP2S} 680 1190 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1060 1140 0 0 {name=CWVBPO2 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1060 1110 0 0 {name=l102 sig_type=std_logic lab=VBPO2}
C {devices/lab_pin.sym} 1060 1170 0 0 {name=l103 sig_type=std_logic lab=VSS}
T {wire VBPO2} 1000 1190 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1380 1140 0 0 {name=CWIBIAS model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1380 1110 0 0 {name=l104 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1380 1170 0 0 {name=l105 sig_type=std_logic lab=VSS}
T {wire IBIAS} 1320 1190 0 0 0.25 0.25 {}
T {Typed out by xschem/typeout.py: edit that script and run it again, not this file.} -300 -120 0 0 0.25 0.25 {}
