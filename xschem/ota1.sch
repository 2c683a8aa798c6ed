v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/typeout.py with xschem/sheet.py: edit those and run xschem/typeout.py again, not this file.} -400 -192 0 0 0.25 0.25 {}
T {Unit quarter NMOS 1.5/6 um with a 6/16 um PMOS load: three VCM-replica quarters in parallel at the same current density, so VCM holds. First-stage flicker limited the slow-mode SNDR, and three times the gate area cuts the band noise by about 5 dB. A longer NMOS at the same W/L loads YP harder for the same noise and cost the common-mode margin.} -400 -154 0 0 0.25 0.25 {}
T {Every first-stage and common-mode inverter is a switched unit (ninvs): four equal quarters, three of them off in slow mode, so each stays at its fast-mode current density and VCM does not move with MODE.} -400 -116 0 0 0.25 0.25 {}
T {The output inverters are parallel instances of one size. A single PMOS finger wider than about 20 um carries less current than a 20 um one in the kit model.} -400 -78 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 60 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 90 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 120 0 0 {name=p3 lab=INP}
C {devices/iopin.sym} -400 150 0 0 {name=p4 lab=INN}
C {devices/iopin.sym} -400 180 0 0 {name=p5 lab=OUTP}
C {devices/iopin.sym} -400 210 0 0 {name=p6 lab=OUTN}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=VBP}
C {devices/iopin.sym} -400 270 0 0 {name=p8 lab=VBPS}
C {devices/iopin.sym} -400 300 0 0 {name=p9 lab=VBPO}
C {devices/iopin.sym} -400 330 0 0 {name=p10 lab=MODE}
T {FIRST STAGE (row 1 drives XP, row 2 drives XN)} 20 10 0 0 0.5 0.5 {}
L 4 0 0 1390 0 {dash=8}
L 4 1390 0 1390 593 {dash=8}
L 4 1390 593 0 593 {dash=8}
L 4 0 593 0 0 {dash=8}
C {ninvs.sym} 110 155 0 0 {name=xmainp
w_n=1.5u
l_n=6u
w_p=6u
l_p=16u
}
C {devices/lab_pin.sym} 110 115 1 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 110 195 3 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 130 195 3 0 {name=l3 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 70 155 0 0 {name=l4 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 150 155 0 1 {name=l5 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 90 115 1 0 {name=l6 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 130 115 1 0 {name=l7 sig_type=std_logic lab=VBPS}
T {main, matched first stage} 50 275 0 0 0.25 0.25 {}
C {ninvs.sym} 450 155 0 0 {name=xrepp
w_n=1.5u
l_n=6u
w_p=6u
l_p=16u
}
C {devices/lab_pin.sym} 450 115 1 0 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 450 195 3 0 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 470 195 3 0 {name=l10 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 410 155 0 0 {name=l11 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 490 155 0 1 {name=l12 sig_type=std_logic lab=YP}
C {devices/lab_pin.sym} 430 115 1 0 {name=l13 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 470 115 1 0 {name=l14 sig_type=std_logic lab=VBPS}
T {replica of main} 390 275 0 0 0.25 0.25 {}
C {ninvs.sym} 790 155 0 0 {name=xdiodep
w_n=1.5u
l_n=6u
w_p=6u
l_p=16u
}
C {devices/lab_pin.sym} 790 115 1 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 790 195 3 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 810 195 3 0 {name=l17 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 750 155 0 0 {name=l18 sig_type=std_logic lab=YP}
C {devices/lab_pin.sym} 830 155 0 1 {name=l19 sig_type=std_logic lab=YP}
C {devices/lab_pin.sym} 770 115 1 0 {name=l20 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 810 115 1 0 {name=l21 sig_type=std_logic lab=VBPS}
T {load, replica gain -1} 730 275 0 0 0.25 0.25 {}
C {ninvs.sym} 1130 155 0 0 {name=xcrossp
w_n=1.5u
l_n=6u
w_p=6u
l_p=16u
}
C {devices/lab_pin.sym} 1130 115 1 0 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1130 195 3 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1150 195 3 0 {name=l24 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 1090 155 0 0 {name=l25 sig_type=std_logic lab=YP}
C {devices/lab_pin.sym} 1170 155 0 1 {name=l26 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1110 115 1 0 {name=l27 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1150 115 1 0 {name=l28 sig_type=std_logic lab=VBPS}
T {cross feedforward} 1070 275 0 0 0.25 0.25 {}
C {ninvs.sym} 110 435 0 0 {name=xmainn
w_n=1.5u
l_n=6u
w_p=6u
l_p=16u
}
C {devices/lab_pin.sym} 110 395 1 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 110 475 3 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 130 475 3 0 {name=l31 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 70 435 0 0 {name=l32 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 150 435 0 1 {name=l33 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 90 395 1 0 {name=l34 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 130 395 1 0 {name=l35 sig_type=std_logic lab=VBPS}
T {main, matched first stage} 50 555 0 0 0.25 0.25 {}
C {ninvs.sym} 450 435 0 0 {name=xrepn
w_n=1.5u
l_n=6u
w_p=6u
l_p=16u
}
C {devices/lab_pin.sym} 450 395 1 0 {name=l36 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 450 475 3 0 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 470 475 3 0 {name=l38 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 410 435 0 0 {name=l39 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 490 435 0 1 {name=l40 sig_type=std_logic lab=YN}
C {devices/lab_pin.sym} 430 395 1 0 {name=l41 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 470 395 1 0 {name=l42 sig_type=std_logic lab=VBPS}
T {replica of main} 390 555 0 0 0.25 0.25 {}
C {ninvs.sym} 790 435 0 0 {name=xdioden
w_n=1.5u
l_n=6u
w_p=6u
l_p=16u
}
C {devices/lab_pin.sym} 790 395 1 0 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 790 475 3 0 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 810 475 3 0 {name=l45 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 750 435 0 0 {name=l46 sig_type=std_logic lab=YN}
C {devices/lab_pin.sym} 830 435 0 1 {name=l47 sig_type=std_logic lab=YN}
C {devices/lab_pin.sym} 770 395 1 0 {name=l48 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 810 395 1 0 {name=l49 sig_type=std_logic lab=VBPS}
T {load, replica gain -1} 730 555 0 0 0.25 0.25 {}
C {ninvs.sym} 1130 435 0 0 {name=xcrossn
w_n=1.5u
l_n=6u
w_p=6u
l_p=16u
}
C {devices/lab_pin.sym} 1130 395 1 0 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1130 475 3 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1150 475 3 0 {name=l52 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 1090 435 0 0 {name=l53 sig_type=std_logic lab=YN}
C {devices/lab_pin.sym} 1170 435 0 1 {name=l54 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1110 395 1 0 {name=l55 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1150 395 1 0 {name=l56 sig_type=std_logic lab=VBPS}
T {cross feedforward} 1070 555 0 0 0.25 0.25 {}
T {SECOND STAGE (10 parallel inverters a side: OUTP in rows 1-2, OUTN in rows 3-4)} 1490 10 0 0 0.5 0.5 {}
L 4 1470 0 3200 0 {dash=8}
L 4 3200 0 3200 1171 {dash=8}
L 4 3200 1171 1470 1171 {dash=8}
L 4 1470 1171 1470 0 {dash=8}
C {ninv.sym} 1580 155 0 0 {name=xoutp0
w_n=2u
l_n=2u
w_p=8u
l_p=2u
}
C {devices/lab_pin.sym} 1580 115 1 0 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 195 3 0 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 155 0 0 {name=l59 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1620 155 0 1 {name=l60 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1560 115 1 0 {name=l61 sig_type=std_logic lab=VBPO}
T {one tenth of output, 10 uA fast, second pole
above 10 MHz} 1520 275 0 0 0.25 0.25 {}
C {ninv.sym} 1920 155 0 0 {name=xoutp1
w_n=2u
l_n=2u
w_p=8u
l_p=2u
}
C {devices/lab_pin.sym} 1920 115 1 0 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 195 3 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1880 155 0 0 {name=l64 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1960 155 0 1 {name=l65 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1900 115 1 0 {name=l66 sig_type=std_logic lab=VBPO}
T {one tenth of output, 10 uA fast, second pole
above 10 MHz} 1860 275 0 0 0.25 0.25 {}
C {ninv.sym} 2260 155 0 0 {name=xoutp2
w_n=2u
l_n=2u
w_p=8u
l_p=2u
}
C {devices/lab_pin.sym} 2260 115 1 0 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2260 195 3 0 {name=l68 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 155 0 0 {name=l69 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 2300 155 0 1 {name=l70 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 2240 115 1 0 {name=l71 sig_type=std_logic lab=VBPO}
T {one tenth of output, 10 uA fast, second pole
above 10 MHz} 2200 275 0 0 0.25 0.25 {}
C {ninv.sym} 2600 155 0 0 {name=xoutp3
w_n=2u
l_n=2u
w_p=8u
l_p=2u
}
C {devices/lab_pin.sym} 2600 115 1 0 {name=l72 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2600 195 3 0 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2560 155 0 0 {name=l74 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 2640 155 0 1 {name=l75 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 2580 115 1 0 {name=l76 sig_type=std_logic lab=VBPO}
T {one tenth of output, 10 uA fast, second pole
above 10 MHz} 2540 275 0 0 0.25 0.25 {}
C {ninv.sym} 2940 155 0 0 {name=xoutp4
w_n=2u
l_n=2u
w_p=8u
l_p=2u
}
C {devices/lab_pin.sym} 2940 115 1 0 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2940 195 3 0 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2900 155 0 0 {name=l79 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 2980 155 0 1 {name=l80 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 2920 115 1 0 {name=l81 sig_type=std_logic lab=VBPO}
T {one tenth of output, 10 uA fast, second pole
above 10 MHz} 2880 275 0 0 0.25 0.25 {}
C {ninv.sym} 1580 435 0 0 {name=xoutp5
w_n=2u
l_n=2u
w_p=8u
l_p=2u
}
C {devices/lab_pin.sym} 1580 395 1 0 {name=l82 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 475 3 0 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 435 0 0 {name=l84 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1620 435 0 1 {name=l85 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1560 395 1 0 {name=l86 sig_type=std_logic lab=VBPO}
T {one tenth of output, 10 uA fast, second pole
above 10 MHz} 1520 555 0 0 0.25 0.25 {}
C {ninv.sym} 1920 435 0 0 {name=xoutp6
w_n=2u
l_n=2u
w_p=8u
l_p=2u
}
C {devices/lab_pin.sym} 1920 395 1 0 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 475 3 0 {name=l88 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1880 435 0 0 {name=l89 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1960 435 0 1 {name=l90 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1900 395 1 0 {name=l91 sig_type=std_logic lab=VBPO}
T {one tenth of output, 10 uA fast, second pole
above 10 MHz} 1860 555 0 0 0.25 0.25 {}
C {ninv.sym} 2260 435 0 0 {name=xoutp7
w_n=2u
l_n=2u
w_p=8u
l_p=2u
}
C {devices/lab_pin.sym} 2260 395 1 0 {name=l92 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2260 475 3 0 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 435 0 0 {name=l94 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 2300 435 0 1 {name=l95 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 2240 395 1 0 {name=l96 sig_type=std_logic lab=VBPO}
T {one tenth of output, 10 uA fast, second pole
above 10 MHz} 2200 555 0 0 0.25 0.25 {}
C {ninv.sym} 2600 435 0 0 {name=xoutp8
w_n=2u
l_n=2u
w_p=8u
l_p=2u
}
C {devices/lab_pin.sym} 2600 395 1 0 {name=l97 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2600 475 3 0 {name=l98 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2560 435 0 0 {name=l99 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 2640 435 0 1 {name=l100 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 2580 395 1 0 {name=l101 sig_type=std_logic lab=VBPO}
T {one tenth of output, 10 uA fast, second pole
above 10 MHz} 2540 555 0 0 0.25 0.25 {}
C {ninv.sym} 2940 435 0 0 {name=xoutp9
w_n=2u
l_n=2u
w_p=8u
l_p=2u
}
C {devices/lab_pin.sym} 2940 395 1 0 {name=l102 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2940 475 3 0 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2900 435 0 0 {name=l104 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 2980 435 0 1 {name=l105 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 2920 395 1 0 {name=l106 sig_type=std_logic lab=VBPO}
T {one tenth of output, 10 uA fast, second pole
above 10 MHz} 2880 555 0 0 0.25 0.25 {}
C {ninv.sym} 1580 715 0 0 {name=xoutn0
w_n=2u
l_n=2u
w_p=8u
l_p=2u
}
C {devices/lab_pin.sym} 1580 675 1 0 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 755 3 0 {name=l108 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 715 0 0 {name=l109 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1620 715 0 1 {name=l110 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1560 675 1 0 {name=l111 sig_type=std_logic lab=VBPO}
T {one tenth of output, 10 uA fast, second pole
above 10 MHz} 1520 835 0 0 0.25 0.25 {}
C {ninv.sym} 1920 715 0 0 {name=xoutn1
w_n=2u
l_n=2u
w_p=8u
l_p=2u
}
C {devices/lab_pin.sym} 1920 675 1 0 {name=l112 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 755 3 0 {name=l113 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1880 715 0 0 {name=l114 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1960 715 0 1 {name=l115 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1900 675 1 0 {name=l116 sig_type=std_logic lab=VBPO}
T {one tenth of output, 10 uA fast, second pole
above 10 MHz} 1860 835 0 0 0.25 0.25 {}
C {ninv.sym} 2260 715 0 0 {name=xoutn2
w_n=2u
l_n=2u
w_p=8u
l_p=2u
}
C {devices/lab_pin.sym} 2260 675 1 0 {name=l117 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2260 755 3 0 {name=l118 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 715 0 0 {name=l119 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 2300 715 0 1 {name=l120 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 2240 675 1 0 {name=l121 sig_type=std_logic lab=VBPO}
T {one tenth of output, 10 uA fast, second pole
above 10 MHz} 2200 835 0 0 0.25 0.25 {}
C {ninv.sym} 2600 715 0 0 {name=xoutn3
w_n=2u
l_n=2u
w_p=8u
l_p=2u
}
C {devices/lab_pin.sym} 2600 675 1 0 {name=l122 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2600 755 3 0 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2560 715 0 0 {name=l124 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 2640 715 0 1 {name=l125 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 2580 675 1 0 {name=l126 sig_type=std_logic lab=VBPO}
T {one tenth of output, 10 uA fast, second pole
above 10 MHz} 2540 835 0 0 0.25 0.25 {}
C {ninv.sym} 2940 715 0 0 {name=xoutn4
w_n=2u
l_n=2u
w_p=8u
l_p=2u
}
C {devices/lab_pin.sym} 2940 675 1 0 {name=l127 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2940 755 3 0 {name=l128 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2900 715 0 0 {name=l129 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 2980 715 0 1 {name=l130 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 2920 675 1 0 {name=l131 sig_type=std_logic lab=VBPO}
T {one tenth of output, 10 uA fast, second pole
above 10 MHz} 2880 835 0 0 0.25 0.25 {}
C {ninv.sym} 1580 995 0 0 {name=xoutn5
w_n=2u
l_n=2u
w_p=8u
l_p=2u
}
C {devices/lab_pin.sym} 1580 955 1 0 {name=l132 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 1035 3 0 {name=l133 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 995 0 0 {name=l134 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1620 995 0 1 {name=l135 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1560 955 1 0 {name=l136 sig_type=std_logic lab=VBPO}
T {one tenth of output, 10 uA fast, second pole
above 10 MHz} 1520 1115 0 0 0.25 0.25 {}
C {ninv.sym} 1920 995 0 0 {name=xoutn6
w_n=2u
l_n=2u
w_p=8u
l_p=2u
}
C {devices/lab_pin.sym} 1920 955 1 0 {name=l137 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 1035 3 0 {name=l138 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1880 995 0 0 {name=l139 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1960 995 0 1 {name=l140 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1900 955 1 0 {name=l141 sig_type=std_logic lab=VBPO}
T {one tenth of output, 10 uA fast, second pole
above 10 MHz} 1860 1115 0 0 0.25 0.25 {}
C {ninv.sym} 2260 995 0 0 {name=xoutn7
w_n=2u
l_n=2u
w_p=8u
l_p=2u
}
C {devices/lab_pin.sym} 2260 955 1 0 {name=l142 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2260 1035 3 0 {name=l143 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 995 0 0 {name=l144 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 2300 995 0 1 {name=l145 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 2240 955 1 0 {name=l146 sig_type=std_logic lab=VBPO}
T {one tenth of output, 10 uA fast, second pole
above 10 MHz} 2200 1115 0 0 0.25 0.25 {}
C {ninv.sym} 2600 995 0 0 {name=xoutn8
w_n=2u
l_n=2u
w_p=8u
l_p=2u
}
C {devices/lab_pin.sym} 2600 955 1 0 {name=l147 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2600 1035 3 0 {name=l148 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2560 995 0 0 {name=l149 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 2640 995 0 1 {name=l150 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 2580 955 1 0 {name=l151 sig_type=std_logic lab=VBPO}
T {one tenth of output, 10 uA fast, second pole
above 10 MHz} 2540 1115 0 0 0.25 0.25 {}
C {ninv.sym} 2940 995 0 0 {name=xoutn9
w_n=2u
l_n=2u
w_p=8u
l_p=2u
}
C {devices/lab_pin.sym} 2940 955 1 0 {name=l152 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2940 1035 3 0 {name=l153 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2900 995 0 0 {name=l154 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 2980 995 0 1 {name=l155 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 2920 955 1 0 {name=l156 sig_type=std_logic lab=VBPO}
T {one tenth of output, 10 uA fast, second pole
above 10 MHz} 2880 1115 0 0 0.25 0.25 {}
T {COMMON-MODE FEEDBACK} 20 1261 0 0 0.5 0.5 {}
L 4 0 1251 1710 1251 {dash=8}
L 4 1710 1251 1710 2354 {dash=8}
L 4 1710 2354 0 2354 {dash=8}
L 4 0 2354 0 1251 {dash=8}
C {sg13g2_pr/rhigh.sym} 330 1356 0 0 {name=RAP
w=0.5u
l=1000u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 330 1326 0 0 {name=l157 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 330 1386 0 0 {name=l158 sig_type=std_logic lab=CMS}
T {about 3 Mohm, over ten times slow rout} 270 1416 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1030 1356 0 0 {name=RAN
w=0.5u
l=1000u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1030 1326 0 0 {name=l159 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1030 1386 0 0 {name=l160 sig_type=std_logic lab=CMS}
T {about 3 Mohm, over ten times slow rout} 970 1416 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 330 1636 0 0 {name=CAP
model=cap_cmim
w=16u
l=16u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 330 1606 0 0 {name=l161 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 330 1666 0 0 {name=l162 sig_type=std_logic lab=CMS}
T {0.4 pF, cancels averaging pole} 270 1696 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1030 1636 0 0 {name=CAN
model=cap_cmim
w=16u
l=16u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1030 1606 0 0 {name=l163 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1030 1666 0 0 {name=l164 sig_type=std_logic lab=CMS}
T {0.4 pF, cancels averaging pole} 970 1696 0 0 0.25 0.25 {}
C {ninvs.sym} 330 1916 0 0 {name=xsense
w_n=0.5u
l_n=6u
w_p=2u
l_p=16u
}
C {devices/lab_pin.sym} 330 1876 1 0 {name=l165 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 330 1956 3 0 {name=l166 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 350 1956 3 0 {name=l167 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 290 1916 0 0 {name=l168 sig_type=std_logic lab=CMS}
C {devices/lab_pin.sym} 370 1916 0 1 {name=l169 sig_type=std_logic lab=CMI}
C {devices/lab_pin.sym} 310 1876 1 0 {name=l170 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 350 1876 1 0 {name=l171 sig_type=std_logic lab=VBPS}
T {senses VCM, kept at one replica quarter because its noise is common mode and cancels} 270 2036 0 0 0.25 0.25 {}
C {ninvs.sym} 1030 1916 0 0 {name=xcmdiode
w_n=0.5u
l_n=6u
w_p=2u
l_p=16u
}
C {devices/lab_pin.sym} 1030 1876 1 0 {name=l172 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1030 1956 3 0 {name=l173 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1050 1956 3 0 {name=l174 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 990 1916 0 0 {name=l175 sig_type=std_logic lab=CMI}
C {devices/lab_pin.sym} 1070 1916 0 1 {name=l176 sig_type=std_logic lab=CMI}
C {devices/lab_pin.sym} 1010 1876 1 0 {name=l177 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1050 1876 1 0 {name=l178 sig_type=std_logic lab=VBPS}
T {load, gain -1} 970 2036 0 0 0.25 0.25 {}
C {ninvs.sym} 330 2196 0 0 {name=xinjp
w_n=0.25u
l_n=6u
w_p=1u
l_p=16u
}
C {devices/lab_pin.sym} 330 2156 1 0 {name=l179 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 330 2236 3 0 {name=l180 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 350 2236 3 0 {name=l181 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 290 2196 0 0 {name=l182 sig_type=std_logic lab=CMI}
C {devices/lab_pin.sym} 370 2196 0 1 {name=l183 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 310 2156 1 0 {name=l184 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 350 2156 1 0 {name=l185 sig_type=std_logic lab=VBPS}
T {half replica quarter, same density, sets the common-mode loop gain} 270 2316 0 0 0.25 0.25 {}
C {ninvs.sym} 1030 2196 0 0 {name=xinjn
w_n=0.25u
l_n=6u
w_p=1u
l_p=16u
}
C {devices/lab_pin.sym} 1030 2156 1 0 {name=l186 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1030 2236 3 0 {name=l187 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1050 2236 3 0 {name=l188 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 990 2196 0 0 {name=l189 sig_type=std_logic lab=CMI}
C {devices/lab_pin.sym} 1070 2196 0 1 {name=l190 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1010 2156 1 0 {name=l191 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1050 2156 1 0 {name=l192 sig_type=std_logic lab=VBPS}
T {half replica quarter, same density, sets the common-mode loop gain} 970 2316 0 0 0.25 0.25 {}
T {COMPENSATION (XP side, XN side)} 1810 1261 0 0 0.5 0.5 {}
L 4 1790 1251 3200 1251 {dash=8}
L 4 3200 1251 3200 1752 {dash=8}
L 4 3200 1752 1790 1752 {dash=8}
L 4 1790 1752 1790 1251 {dash=8}
C {sg13g2_pr/rppd.sym} 1880 1356 0 0 {name=RCP
w=0.5u
l=5.4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1880 1326 0 0 {name=l193 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1880 1386 0 0 {name=l194 sig_type=std_logic lab=MCP}
T {about 2.8 kohm, zero near 40 MHz with the 1.4 pF Cc, above 1/gm2 slow} 1820 1416 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2580 1356 0 0 {name=CCP
model=cap_cmim
w=31u
l=31u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2580 1326 0 0 {name=l195 sig_type=std_logic lab=MCP}
C {devices/lab_pin.sym} 2580 1386 0 0 {name=l196 sig_type=std_logic lab=OUTP}
T {about 1.4 pF Miller, three times the old one with the triple unit: less loses common-mode margin to
the YP pole in slow mode} 2520 1416 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1880 1636 0 0 {name=RCN
w=0.5u
l=5.4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1880 1606 0 0 {name=l197 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1880 1666 0 0 {name=l198 sig_type=std_logic lab=MCN}
T {about 2.8 kohm, zero near 40 MHz with the 1.4 pF Cc, above 1/gm2 slow} 1820 1696 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2580 1636 0 0 {name=CCN
model=cap_cmim
w=31u
l=31u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2580 1606 0 0 {name=l199 sig_type=std_logic lab=MCN}
C {devices/lab_pin.sym} 2580 1666 0 0 {name=l200 sig_type=std_logic lab=OUTN}
T {about 1.4 pF Miller, three times the old one with the triple unit: less loses common-mode margin to
the YP pole in slow mode} 2520 1696 0 0 0.25 0.25 {}
