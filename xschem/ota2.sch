v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 100 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 130 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 160 0 0 {name=p3 lab=INP}
C {devices/iopin.sym} -300 190 0 0 {name=p4 lab=INN}
C {devices/iopin.sym} -300 220 0 0 {name=p5 lab=OUTP}
C {devices/iopin.sym} -300 250 0 0 {name=p6 lab=OUTN}
C {devices/iopin.sym} -300 280 0 0 {name=p7 lab=VBP}
C {devices/iopin.sym} -300 310 0 0 {name=p8 lab=VBPS}
C {devices/iopin.sym} -300 340 0 0 {name=p9 lab=VBPO}
C {devices/iopin.sym} -300 370 0 0 {name=p10 lab=MODE}
T {Wire loads are estimated at 0.1 fF per um of Metal2 over field: 5 fF on local nets, 20 fF on the outputs.} -300 -60 0 0 0.25 0.25 {}
T {Every first-stage and common-mode inverter is a switched unit (ninvs): four equal quarters, three of them off in slow mode, so each stays at its fast-mode current density and VCM does not move with MODE.} -300 -90 0 0 0.25 0.25 {}
T {The output inverters are parallel instances of one size. A single PMOS finger wider than about 20 um carries less current than a 20 um one in the kit model.} -300 -30 0 0 0.25 0.25 {}
T {Unit quarter NMOS 0.385/4.5 um: short, so the second integrator loop crosses at three clock frequencies or more; its Vgs stays within 10 mV of the 0.5/6 VCM replica at every corner.} -300 -120 0 0 0.25 0.25 {}
C {ninvs.sym} 100 100 0 0 {name=xmainp w_n=0.385u l_n=4.5u w_p=1u l_p=4u}
C {devices/lab_pin.sym} 100 60 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 140 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 140 0 1 {name=l3 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 60 100 0 0 {name=l4 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 140 100 0 1 {name=l5 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 80 60 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 120 60 0 1 {name=l7 sig_type=std_logic lab=VBPS}
T {main, matched first stage} 40 160 0 0 0.25 0.25 {}
C {ninvs.sym} 420 100 0 0 {name=xrepp w_n=0.385u l_n=4.5u w_p=1u l_p=4u}
C {devices/lab_pin.sym} 420 60 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 140 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 140 0 1 {name=l10 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 380 100 0 0 {name=l11 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 460 100 0 1 {name=l12 sig_type=std_logic lab=YP}
C {devices/lab_pin.sym} 400 60 0 0 {name=l13 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 440 60 0 1 {name=l14 sig_type=std_logic lab=VBPS}
T {replica of main} 360 160 0 0 0.25 0.25 {}
C {ninvs.sym} 740 100 0 0 {name=xdiodep w_n=0.385u l_n=4.5u w_p=1u l_p=4u}
C {devices/lab_pin.sym} 740 60 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 140 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 140 0 1 {name=l17 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 700 100 0 0 {name=l18 sig_type=std_logic lab=YP}
C {devices/lab_pin.sym} 780 100 0 1 {name=l19 sig_type=std_logic lab=YP}
C {devices/lab_pin.sym} 720 60 0 0 {name=l20 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 760 60 0 1 {name=l21 sig_type=std_logic lab=VBPS}
T {load, replica gain -1} 680 160 0 0 0.25 0.25 {}
C {ninvs.sym} 1060 100 0 0 {name=xcrossp w_n=0.385u l_n=4.5u w_p=1u l_p=4u}
C {devices/lab_pin.sym} 1060 60 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 140 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 140 0 1 {name=l24 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l25 sig_type=std_logic lab=YP}
C {devices/lab_pin.sym} 1100 100 0 1 {name=l26 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1040 60 0 0 {name=l27 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1080 60 0 1 {name=l28 sig_type=std_logic lab=VBPS}
T {cross feedforward} 1000 160 0 0 0.25 0.25 {}
C {ninvs.sym} 1380 100 0 0 {name=xmainn w_n=0.385u l_n=4.5u w_p=1u l_p=4u}
C {devices/lab_pin.sym} 1380 60 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 140 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1400 140 0 1 {name=l31 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 1340 100 0 0 {name=l32 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1420 100 0 1 {name=l33 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1360 60 0 0 {name=l34 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1400 60 0 1 {name=l35 sig_type=std_logic lab=VBPS}
T {main, matched first stage} 1320 160 0 0 0.25 0.25 {}
C {ninvs.sym} 1700 100 0 0 {name=xrepn w_n=0.385u l_n=4.5u w_p=1u l_p=4u}
C {devices/lab_pin.sym} 1700 60 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 140 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 140 0 1 {name=l38 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 1660 100 0 0 {name=l39 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1740 100 0 1 {name=l40 sig_type=std_logic lab=YN}
C {devices/lab_pin.sym} 1680 60 0 0 {name=l41 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1720 60 0 1 {name=l42 sig_type=std_logic lab=VBPS}
T {replica of main} 1640 160 0 0 0.25 0.25 {}
C {ninvs.sym} 100 360 0 0 {name=xdioden w_n=0.385u l_n=4.5u w_p=1u l_p=4u}
C {devices/lab_pin.sym} 100 320 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 400 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 400 0 1 {name=l45 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 60 360 0 0 {name=l46 sig_type=std_logic lab=YN}
C {devices/lab_pin.sym} 140 360 0 1 {name=l47 sig_type=std_logic lab=YN}
C {devices/lab_pin.sym} 80 320 0 0 {name=l48 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 120 320 0 1 {name=l49 sig_type=std_logic lab=VBPS}
T {load, replica gain -1} 40 420 0 0 0.25 0.25 {}
C {ninvs.sym} 420 360 0 0 {name=xcrossn w_n=0.385u l_n=4.5u w_p=1u l_p=4u}
C {devices/lab_pin.sym} 420 320 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 400 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 400 0 1 {name=l52 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 380 360 0 0 {name=l53 sig_type=std_logic lab=YN}
C {devices/lab_pin.sym} 460 360 0 1 {name=l54 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 400 320 0 0 {name=l55 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 440 320 0 1 {name=l56 sig_type=std_logic lab=VBPS}
T {cross feedforward} 360 420 0 0 0.25 0.25 {}
C {ninv.sym} 740 360 0 0 {name=xoutp0 w_n=0.5u l_n=1u w_p=4u l_p=2u}
C {devices/lab_pin.sym} 740 320 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 400 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 360 0 0 {name=l59 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 780 360 0 1 {name=l60 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 720 320 0 0 {name=l61 sig_type=std_logic lab=VBPO}
T {one tenth of output, 5 uA fast, short for a high second pole} 680 420 0 0 0.25 0.25 {}
C {ninv.sym} 1060 360 0 0 {name=xoutp1 w_n=0.5u l_n=1u w_p=4u l_p=2u}
C {devices/lab_pin.sym} 1060 320 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 400 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 360 0 0 {name=l64 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1100 360 0 1 {name=l65 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1040 320 0 0 {name=l66 sig_type=std_logic lab=VBPO}
T {one tenth of output, 5 uA fast, short for a high second pole} 1000 420 0 0 0.25 0.25 {}
C {ninv.sym} 1380 360 0 0 {name=xoutp2 w_n=0.5u l_n=1u w_p=4u l_p=2u}
C {devices/lab_pin.sym} 1380 320 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 400 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1340 360 0 0 {name=l69 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1420 360 0 1 {name=l70 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1360 320 0 0 {name=l71 sig_type=std_logic lab=VBPO}
T {one tenth of output, 5 uA fast, short for a high second pole} 1320 420 0 0 0.25 0.25 {}
C {ninv.sym} 1700 360 0 0 {name=xoutp3 w_n=0.5u l_n=1u w_p=4u l_p=2u}
C {devices/lab_pin.sym} 1700 320 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 400 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1660 360 0 0 {name=l74 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1740 360 0 1 {name=l75 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1680 320 0 0 {name=l76 sig_type=std_logic lab=VBPO}
T {one tenth of output, 5 uA fast, short for a high second pole} 1640 420 0 0 0.25 0.25 {}
C {ninv.sym} 100 620 0 0 {name=xoutp4 w_n=0.5u l_n=1u w_p=4u l_p=2u}
C {devices/lab_pin.sym} 100 580 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 660 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 620 0 0 {name=l79 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 140 620 0 1 {name=l80 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 80 580 0 0 {name=l81 sig_type=std_logic lab=VBPO}
T {one tenth of output, 5 uA fast, short for a high second pole} 40 680 0 0 0.25 0.25 {}
C {ninv.sym} 420 620 0 0 {name=xoutp5 w_n=0.5u l_n=1u w_p=4u l_p=2u}
C {devices/lab_pin.sym} 420 580 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 660 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 620 0 0 {name=l84 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 460 620 0 1 {name=l85 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 400 580 0 0 {name=l86 sig_type=std_logic lab=VBPO}
T {one tenth of output, 5 uA fast, short for a high second pole} 360 680 0 0 0.25 0.25 {}
C {ninv.sym} 740 620 0 0 {name=xoutp6 w_n=0.5u l_n=1u w_p=4u l_p=2u}
C {devices/lab_pin.sym} 740 580 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 660 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 620 0 0 {name=l89 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 780 620 0 1 {name=l90 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 720 580 0 0 {name=l91 sig_type=std_logic lab=VBPO}
T {one tenth of output, 5 uA fast, short for a high second pole} 680 680 0 0 0.25 0.25 {}
C {ninv.sym} 1060 620 0 0 {name=xoutp7 w_n=0.5u l_n=1u w_p=4u l_p=2u}
C {devices/lab_pin.sym} 1060 580 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 660 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 620 0 0 {name=l94 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1100 620 0 1 {name=l95 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1040 580 0 0 {name=l96 sig_type=std_logic lab=VBPO}
T {one tenth of output, 5 uA fast, short for a high second pole} 1000 680 0 0 0.25 0.25 {}
C {ninv.sym} 1380 620 0 0 {name=xoutp8 w_n=0.5u l_n=1u w_p=4u l_p=2u}
C {devices/lab_pin.sym} 1380 580 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 660 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1340 620 0 0 {name=l99 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1420 620 0 1 {name=l100 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1360 580 0 0 {name=l101 sig_type=std_logic lab=VBPO}
T {one tenth of output, 5 uA fast, short for a high second pole} 1320 680 0 0 0.25 0.25 {}
C {ninv.sym} 1700 620 0 0 {name=xoutp9 w_n=0.5u l_n=1u w_p=4u l_p=2u}
C {devices/lab_pin.sym} 1700 580 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 660 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1660 620 0 0 {name=l104 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1740 620 0 1 {name=l105 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1680 580 0 0 {name=l106 sig_type=std_logic lab=VBPO}
T {one tenth of output, 5 uA fast, short for a high second pole} 1640 680 0 0 0.25 0.25 {}
C {ninv.sym} 100 880 0 0 {name=xoutn0 w_n=0.5u l_n=1u w_p=4u l_p=2u}
C {devices/lab_pin.sym} 100 840 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 920 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 880 0 0 {name=l109 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 140 880 0 1 {name=l110 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 80 840 0 0 {name=l111 sig_type=std_logic lab=VBPO}
T {one tenth of output, 5 uA fast, short for a high second pole} 40 940 0 0 0.25 0.25 {}
C {ninv.sym} 420 880 0 0 {name=xoutn1 w_n=0.5u l_n=1u w_p=4u l_p=2u}
C {devices/lab_pin.sym} 420 840 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 920 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 880 0 0 {name=l114 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 460 880 0 1 {name=l115 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 400 840 0 0 {name=l116 sig_type=std_logic lab=VBPO}
T {one tenth of output, 5 uA fast, short for a high second pole} 360 940 0 0 0.25 0.25 {}
C {ninv.sym} 740 880 0 0 {name=xoutn2 w_n=0.5u l_n=1u w_p=4u l_p=2u}
C {devices/lab_pin.sym} 740 840 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 920 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 880 0 0 {name=l119 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 780 880 0 1 {name=l120 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 720 840 0 0 {name=l121 sig_type=std_logic lab=VBPO}
T {one tenth of output, 5 uA fast, short for a high second pole} 680 940 0 0 0.25 0.25 {}
C {ninv.sym} 1060 880 0 0 {name=xoutn3 w_n=0.5u l_n=1u w_p=4u l_p=2u}
C {devices/lab_pin.sym} 1060 840 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 920 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 880 0 0 {name=l124 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1100 880 0 1 {name=l125 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1040 840 0 0 {name=l126 sig_type=std_logic lab=VBPO}
T {one tenth of output, 5 uA fast, short for a high second pole} 1000 940 0 0 0.25 0.25 {}
C {ninv.sym} 1380 880 0 0 {name=xoutn4 w_n=0.5u l_n=1u w_p=4u l_p=2u}
C {devices/lab_pin.sym} 1380 840 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 920 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1340 880 0 0 {name=l129 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1420 880 0 1 {name=l130 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1360 840 0 0 {name=l131 sig_type=std_logic lab=VBPO}
T {one tenth of output, 5 uA fast, short for a high second pole} 1320 940 0 0 0.25 0.25 {}
C {ninv.sym} 1700 880 0 0 {name=xoutn5 w_n=0.5u l_n=1u w_p=4u l_p=2u}
C {devices/lab_pin.sym} 1700 840 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 920 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1660 880 0 0 {name=l134 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1740 880 0 1 {name=l135 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1680 840 0 0 {name=l136 sig_type=std_logic lab=VBPO}
T {one tenth of output, 5 uA fast, short for a high second pole} 1640 940 0 0 0.25 0.25 {}
C {ninv.sym} 100 1140 0 0 {name=xoutn6 w_n=0.5u l_n=1u w_p=4u l_p=2u}
C {devices/lab_pin.sym} 100 1100 0 1 {name=l137 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 1180 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 1140 0 0 {name=l139 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 140 1140 0 1 {name=l140 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 80 1100 0 0 {name=l141 sig_type=std_logic lab=VBPO}
T {one tenth of output, 5 uA fast, short for a high second pole} 40 1200 0 0 0.25 0.25 {}
C {ninv.sym} 420 1140 0 0 {name=xoutn7 w_n=0.5u l_n=1u w_p=4u l_p=2u}
C {devices/lab_pin.sym} 420 1100 0 1 {name=l142 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 1180 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 1140 0 0 {name=l144 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 460 1140 0 1 {name=l145 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 400 1100 0 0 {name=l146 sig_type=std_logic lab=VBPO}
T {one tenth of output, 5 uA fast, short for a high second pole} 360 1200 0 0 0.25 0.25 {}
C {ninv.sym} 740 1140 0 0 {name=xoutn8 w_n=0.5u l_n=1u w_p=4u l_p=2u}
C {devices/lab_pin.sym} 740 1100 0 1 {name=l147 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 1180 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 1140 0 0 {name=l149 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 780 1140 0 1 {name=l150 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 720 1100 0 0 {name=l151 sig_type=std_logic lab=VBPO}
T {one tenth of output, 5 uA fast, short for a high second pole} 680 1200 0 0 0.25 0.25 {}
C {ninv.sym} 1060 1140 0 0 {name=xoutn9 w_n=0.5u l_n=1u w_p=4u l_p=2u}
C {devices/lab_pin.sym} 1060 1100 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 1180 0 1 {name=l153 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 1140 0 0 {name=l154 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1100 1140 0 1 {name=l155 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1040 1100 0 0 {name=l156 sig_type=std_logic lab=VBPO}
T {one tenth of output, 5 uA fast, short for a high second pole} 1000 1200 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1380 1140 0 0 {name=RAP
w=0.5u
l=1000u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1380 1110 0 0 {name=l157 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1380 1170 0 0 {name=l158 sig_type=std_logic lab=CMS}
T {about 3 Mohm, over ten times slow rout} 1320 1190 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1700 1140 0 0 {name=RAN
w=0.5u
l=1000u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1700 1110 0 0 {name=l159 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1700 1170 0 0 {name=l160 sig_type=std_logic lab=CMS}
T {about 3 Mohm, over ten times slow rout} 1640 1190 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 100 1400 0 0 {name=CAP
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 100 1370 0 0 {name=l161 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 100 1430 0 0 {name=l162 sig_type=std_logic lab=CMS}
T {0.07 pF, small for common-mode margin with the small Cc} 40 1450 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 420 1400 0 0 {name=CAN
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1370 0 0 {name=l163 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 420 1430 0 0 {name=l164 sig_type=std_logic lab=CMS}
T {0.07 pF, small for common-mode margin with the small Cc} 360 1450 0 0 0.25 0.25 {}
C {ninvs.sym} 740 1400 0 0 {name=xsense w_n=0.385u l_n=4.5u w_p=1u l_p=4u}
C {devices/lab_pin.sym} 740 1360 0 1 {name=l165 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 1440 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 1440 0 1 {name=l167 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 700 1400 0 0 {name=l168 sig_type=std_logic lab=CMS}
C {devices/lab_pin.sym} 780 1400 0 1 {name=l169 sig_type=std_logic lab=CMI}
C {devices/lab_pin.sym} 720 1360 0 0 {name=l170 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 760 1360 0 1 {name=l171 sig_type=std_logic lab=VBPS}
T {senses VCM} 680 1460 0 0 0.25 0.25 {}
C {ninvs.sym} 1060 1400 0 0 {name=xcmdiode w_n=0.385u l_n=4.5u w_p=1u l_p=4u}
C {devices/lab_pin.sym} 1060 1360 0 1 {name=l172 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 1440 0 1 {name=l173 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 1440 0 1 {name=l174 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 1020 1400 0 0 {name=l175 sig_type=std_logic lab=CMI}
C {devices/lab_pin.sym} 1100 1400 0 1 {name=l176 sig_type=std_logic lab=CMI}
C {devices/lab_pin.sym} 1040 1360 0 0 {name=l177 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1080 1360 0 1 {name=l178 sig_type=std_logic lab=VBPS}
T {load, gain -1} 1000 1460 0 0 0.25 0.25 {}
C {ninvs.sym} 1380 1400 0 0 {name=xinjp w_n=0.15u l_n=7u w_p=0.25u l_p=4u}
C {devices/lab_pin.sym} 1380 1360 0 1 {name=l179 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 1440 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1400 1440 0 1 {name=l181 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 1340 1400 0 0 {name=l182 sig_type=std_logic lab=CMI}
C {devices/lab_pin.sym} 1420 1400 0 1 {name=l183 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1360 1360 0 0 {name=l184 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1400 1360 0 1 {name=l185 sig_type=std_logic lab=VBPS}
T {quarter current, keeps the common-mode crossover below the second pole} 1320 1460 0 0 0.25 0.25 {}
C {ninvs.sym} 1700 1400 0 0 {name=xinjn w_n=0.15u l_n=7u w_p=0.25u l_p=4u}
C {devices/lab_pin.sym} 1700 1360 0 1 {name=l186 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 1440 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 1440 0 1 {name=l188 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 1660 1400 0 0 {name=l189 sig_type=std_logic lab=CMI}
C {devices/lab_pin.sym} 1740 1400 0 1 {name=l190 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1680 1360 0 0 {name=l191 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1720 1360 0 1 {name=l192 sig_type=std_logic lab=VBPS}
T {quarter current, keeps the common-mode crossover below the second pole} 1640 1460 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 100 1660 0 0 {name=RCP
w=0.5u
l=50u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 100 1630 0 0 {name=l193 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 100 1690 0 0 {name=l194 sig_type=std_logic lab=MCP}
T {about 26 kohm, zero of Cc just above the crossover} 40 1710 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 420 1660 0 0 {name=CCP
model=cap_cmim
w=11u
l=11u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1630 0 0 {name=l195 sig_type=std_logic lab=MCP}
C {devices/lab_pin.sym} 420 1690 0 0 {name=l196 sig_type=std_logic lab=OUTP}
T {about 0.18 pF Miller, crossover above three clock frequencies} 360 1710 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 740 1660 0 0 {name=RCN
w=0.5u
l=50u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 740 1630 0 0 {name=l197 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 740 1690 0 0 {name=l198 sig_type=std_logic lab=MCN}
T {about 26 kohm, zero of Cc just above the crossover} 680 1710 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1060 1660 0 0 {name=CCN
model=cap_cmim
w=11u
l=11u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 1630 0 0 {name=l199 sig_type=std_logic lab=MCN}
C {devices/lab_pin.sym} 1060 1690 0 0 {name=l200 sig_type=std_logic lab=OUTN}
T {about 0.18 pF Miller, crossover above three clock frequencies} 1000 1710 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1380 1660 0 0 {name=CWXP model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1380 1630 0 0 {name=l201 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1380 1690 0 0 {name=l202 sig_type=std_logic lab=VSS}
T {wire XP} 1320 1710 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1700 1660 0 0 {name=CWXN model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1700 1630 0 0 {name=l203 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1700 1690 0 0 {name=l204 sig_type=std_logic lab=VSS}
T {wire XN} 1640 1710 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 100 1920 0 0 {name=CWYP model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 100 1890 0 0 {name=l205 sig_type=std_logic lab=YP}
C {devices/lab_pin.sym} 100 1950 0 0 {name=l206 sig_type=std_logic lab=VSS}
T {wire YP} 40 1970 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 420 1920 0 0 {name=CWYN model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 420 1890 0 0 {name=l207 sig_type=std_logic lab=YN}
C {devices/lab_pin.sym} 420 1950 0 0 {name=l208 sig_type=std_logic lab=VSS}
T {wire YN} 360 1970 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 740 1920 0 0 {name=CWCMS model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 740 1890 0 0 {name=l209 sig_type=std_logic lab=CMS}
C {devices/lab_pin.sym} 740 1950 0 0 {name=l210 sig_type=std_logic lab=VSS}
T {wire CMS} 680 1970 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1060 1920 0 0 {name=CWCMI model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1060 1890 0 0 {name=l211 sig_type=std_logic lab=CMI}
C {devices/lab_pin.sym} 1060 1950 0 0 {name=l212 sig_type=std_logic lab=VSS}
T {wire CMI} 1000 1970 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1380 1920 0 0 {name=CWOUTP model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1380 1890 0 0 {name=l213 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1380 1950 0 0 {name=l214 sig_type=std_logic lab=VSS}
T {wire OUTP} 1320 1970 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1700 1920 0 0 {name=CWOUTN model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1700 1890 0 0 {name=l215 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1700 1950 0 0 {name=l216 sig_type=std_logic lab=VSS}
T {wire OUTN} 1640 1970 0 0 0.25 0.25 {}
T {Typed out by xschem/typeout.py: edit that script and run it again, not this file.} -300 -120 0 0 0.25 0.25 {}
