v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/typeout_cmp.py: edit that script and run it again, not this file.} -600 -700 0 0 0.3 0.3 {}
T {Wire loads are estimated at 2 fF for a local net, 6 fF for the clock spine and 10 fF for the route to the DAC drivers.} -600 -680 0 0 0.3 0.3 {}
T {The latch is driven through two inverters per side. Driven directly, its input capacitance follows the stored state
and gave the StrongARM a hysteresis larger than 1 mV.} -600 -640 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -400 0 1 {name=p1 lab=VDD}
N -600 -400 -540 -400 {lab=VDD}
C {devices/lab_pin.sym} -540 -400 0 1 {name=lp1 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} -600 -340 0 1 {name=p2 lab=VSS}
N -600 -340 -540 -340 {lab=VSS}
C {devices/lab_pin.sym} -540 -340 0 1 {name=lp2 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -600 -280 0 1 {name=p3 lab=INP}
N -600 -280 -540 -280 {lab=INP}
C {devices/lab_pin.sym} -540 -280 0 1 {name=lp3 sig_type=std_logic lab=INP}
C {devices/iopin.sym} -600 -220 0 1 {name=p4 lab=INN}
N -600 -220 -540 -220 {lab=INN}
C {devices/lab_pin.sym} -540 -220 0 1 {name=lp4 sig_type=std_logic lab=INN}
C {devices/iopin.sym} -600 -160 0 1 {name=p5 lab=CLK}
N -600 -160 -540 -160 {lab=CLK}
C {devices/lab_pin.sym} -540 -160 0 1 {name=lp5 sig_type=std_logic lab=CLK}
C {devices/iopin.sym} -600 -100 0 1 {name=p6 lab=Q}
N -600 -100 -540 -100 {lab=Q}
C {devices/lab_pin.sym} -540 -100 0 1 {name=lp6 sig_type=std_logic lab=Q}
C {devices/iopin.sym} -600 -40 0 1 {name=p7 lab=QB}
N -600 -40 -540 -40 {lab=QB}
C {devices/lab_pin.sym} -540 -40 0 1 {name=lp7 sig_type=std_logic lab=QB}
T {CLOCK BUFFER} -60 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MCKP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l1 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {first clock stage, light load on the source} -60 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -230 0 0 {name=MCKN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -260 0 1 {name=l5 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} -20 -230 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {first clock stage} -60 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MCKP2
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l10 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {drives the tail, four resets and both flip-flops} -60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 110 0 0 {name=MCKN2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 80 0 1 {name=l13 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} -20 110 0 0 {name=l14 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 20 140 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 110 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {drives the tail, four resets and both flip-flops} -60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 280 0 0 {name=CW1 model=cparasitic C=6f spiceprefix=X}
C {devices/lab_pin.sym} 0 250 0 1 {name=l17 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 0 310 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {clock spine} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 450 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 0 420 0 1 {name=l19 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 0 480 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {short local route} -60 490 0 0 0.2 0.2 {}
T {STRONGARM} 360 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -400 0 0 {name=MT
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -430 0 1 {name=l21 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 400 -400 0 0 {name=l22 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 440 -370 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 -400 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {tail, strong enough to pull the sources near VSS} 360 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -230 0 0 {name=MIP
l=6u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -260 0 1 {name=l25 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 400 -230 0 0 {name=l26 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 440 -200 0 1 {name=l27 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 440 -230 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {unit length tracks VCM, 24 um2 for offset} 360 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -60 0 0 {name=MIN
l=6u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -90 0 1 {name=l29 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 400 -60 0 0 {name=l30 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l31 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 440 -60 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {unit length tracks VCM, 24 um2 for offset} 360 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 110 0 0 {name=MLP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 80 0 1 {name=l33 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} 400 110 0 0 {name=l34 sig_type=std_logic lab=resetb}
C {devices/lab_pin.sym} 440 140 0 1 {name=l35 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 440 110 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {regeneration, short for speed} 360 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 280 0 0 {name=MLN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 250 0 1 {name=l37 sig_type=std_logic lab=resetb}
C {devices/lab_pin.sym} 400 280 0 0 {name=l38 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} 440 310 0 1 {name=l39 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 440 280 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {regeneration, short for speed} 360 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 450 0 0 {name=MPP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 480 0 1 {name=l41 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} 400 450 0 0 {name=l42 sig_type=std_logic lab=resetb}
C {devices/lab_pin.sym} 440 420 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 450 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {regeneration and restore to VDD} 360 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 620 0 0 {name=MPN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 650 0 1 {name=l45 sig_type=std_logic lab=resetb}
C {devices/lab_pin.sym} 400 620 0 0 {name=l46 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} 440 590 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 620 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {regeneration and restore to VDD} 360 660 0 0 0.2 0.2 {}
T {RESET} 780 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -400 0 0 {name=MRS
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -370 0 1 {name=l49 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l50 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 860 -430 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 -400 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {output reset, settles in a few ns} 780 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -230 0 0 {name=MRR
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -200 0 1 {name=l53 sig_type=std_logic lab=resetb}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l54 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 860 -260 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 -230 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {output reset} 780 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -60 0 0 {name=MRP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l57 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 820 -60 0 0 {name=l58 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 860 -90 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 -60 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {clears the pair drain, no memory} 780 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 110 0 0 {name=MRN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 140 0 1 {name=l61 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 820 110 0 0 {name=l62 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 860 80 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 110 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {clears the pair drain, no memory} 780 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 280 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 840 250 0 1 {name=l65 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} 840 310 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {short local routes} 780 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 450 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 840 420 0 1 {name=l67 sig_type=std_logic lab=resetb}
C {devices/lab_pin.sym} 840 480 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {short local routes} 780 490 0 0 0.2 0.2 {}
T {OUTPUT ISOLATION} 1200 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -400 0 0 {name=MIS1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -370 0 1 {name=l69 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 1240 -400 0 0 {name=l70 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} 1280 -430 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 -400 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {minimum, equal load on both outputs} 1200 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -230 0 0 {name=MIS2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -260 0 1 {name=l73 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 1240 -230 0 0 {name=l74 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} 1280 -200 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 -230 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {minimum, equal load on both outputs} 1200 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -60 0 0 {name=MIS3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l77 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1240 -60 0 0 {name=l78 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 1280 -90 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 -60 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {drives the latch input} 1200 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 110 0 0 {name=MIS4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 80 0 1 {name=l81 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1240 110 0 0 {name=l82 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 1280 140 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 110 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {drives the latch input} 1200 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 280 0 0 {name=MIR1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 310 0 1 {name=l85 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1240 280 0 0 {name=l86 sig_type=std_logic lab=resetb}
C {devices/lab_pin.sym} 1280 250 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 280 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {twin of MIS1} 1200 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 450 0 0 {name=MIR2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 420 0 1 {name=l89 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1240 450 0 0 {name=l90 sig_type=std_logic lab=resetb}
C {devices/lab_pin.sym} 1280 480 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 450 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {twin of MIS2} 1200 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 620 0 0 {name=MIR3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 650 0 1 {name=l93 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 1240 620 0 0 {name=l94 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1280 590 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 620 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {twin of MIS3} 1200 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 790 0 0 {name=MIR4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 760 0 1 {name=l97 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 1240 790 0 0 {name=l98 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1280 820 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 790 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {twin of MIS4} 1200 830 0 0 0.2 0.2 {}
T {NAND SR LATCH} 1620 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -400 0 0 {name=MSP1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 -370 0 1 {name=l101 sig_type=std_logic lab=lq}
C {devices/lab_pin.sym} 1660 -400 0 0 {name=l102 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1700 -430 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 -400 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {set pull-up} 1620 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -230 0 0 {name=MSP2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 -200 0 1 {name=l105 sig_type=std_logic lab=lq}
C {devices/lab_pin.sym} 1660 -230 0 0 {name=l106 sig_type=std_logic lab=lqb}
C {devices/lab_pin.sym} 1700 -260 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 -230 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {hold pull-up} 1620 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -60 0 0 {name=MSN1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 -90 0 1 {name=l109 sig_type=std_logic lab=lq}
C {devices/lab_pin.sym} 1660 -60 0 0 {name=l110 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l111 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 1700 -60 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {series pair, twice the unit} 1620 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 110 0 0 {name=MSN2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 80 0 1 {name=l113 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 1660 110 0 0 {name=l114 sig_type=std_logic lab=lqb}
C {devices/lab_pin.sym} 1700 140 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 110 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {series pair, twice the unit} 1620 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 280 0 0 {name=MQP1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 310 0 1 {name=l117 sig_type=std_logic lab=lqb}
C {devices/lab_pin.sym} 1660 280 0 0 {name=l118 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 1700 250 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 280 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {reset pull-up} 1620 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 450 0 0 {name=MQP2
l=0.13u
w=0.7u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 480 0 1 {name=l121 sig_type=std_logic lab=lqb}
C {devices/lab_pin.sym} 1660 450 0 0 {name=l122 sig_type=std_logic lab=lq}
C {devices/lab_pin.sym} 1700 420 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 450 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {hold pull-up, wider to tip the latch at power-up} 1620 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 620 0 0 {name=MQN1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 590 0 1 {name=l125 sig_type=std_logic lab=lqb}
C {devices/lab_pin.sym} 1660 620 0 0 {name=l126 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 1700 650 0 1 {name=l127 sig_type=std_logic lab=ra}
C {devices/lab_pin.sym} 1700 620 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {series pair, twice the unit} 1620 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 790 0 0 {name=MQN2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 760 0 1 {name=l129 sig_type=std_logic lab=ra}
C {devices/lab_pin.sym} 1660 790 0 0 {name=l130 sig_type=std_logic lab=lq}
C {devices/lab_pin.sym} 1700 820 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 790 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {series pair, twice the unit} 1620 830 0 0 0.2 0.2 {}
T {MASTER ON LQ} 2040 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -400 0 0 {name=MMT1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -430 0 1 {name=l133 sig_type=std_logic lab=lq}
C {devices/lab_pin.sym} 2080 -400 0 0 {name=l134 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 2120 -370 0 1 {name=l135 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 2120 -400 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {master gate, open while CLK is high} 2040 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -230 0 0 {name=MMT2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -200 0 1 {name=l137 sig_type=std_logic lab=lq}
C {devices/lab_pin.sym} 2080 -230 0 0 {name=l138 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 2120 -260 0 1 {name=l139 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 2120 -230 0 1 {name=l140 sig_type=std_logic lab=VDD}
T {master gate} 2040 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -60 0 0 {name=MMI1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l141 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 2080 -60 0 0 {name=l142 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 2120 -90 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 -60 0 1 {name=l144 sig_type=std_logic lab=VDD}
T {minimum inverter} 2040 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 110 0 0 {name=MMI2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 80 0 1 {name=l145 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 2080 110 0 0 {name=l146 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 2120 140 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 110 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {minimum inverter} 2040 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 280 0 0 {name=MMF1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 310 0 1 {name=l149 sig_type=std_logic lab=mfp}
C {devices/lab_pin.sym} 2080 280 0 0 {name=l150 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 2120 250 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 280 0 1 {name=l152 sig_type=std_logic lab=VDD}
T {weak keeper} 2040 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 450 0 0 {name=MMF2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 480 0 1 {name=l153 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 2080 450 0 0 {name=l154 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 2120 420 0 1 {name=l155 sig_type=std_logic lab=mfp}
C {devices/lab_pin.sym} 2120 450 0 1 {name=l156 sig_type=std_logic lab=VDD}
T {keeper on while CLK is low} 2040 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 620 0 0 {name=MMF3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 590 0 1 {name=l157 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 2080 620 0 0 {name=l158 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 2120 650 0 1 {name=l159 sig_type=std_logic lab=mfn}
C {devices/lab_pin.sym} 2120 620 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {keeper on while CLK is low} 2040 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 790 0 0 {name=MMF4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 760 0 1 {name=l161 sig_type=std_logic lab=mfn}
C {devices/lab_pin.sym} 2080 790 0 0 {name=l162 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 2120 820 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 790 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {weak keeper} 2040 830 0 0 0.2 0.2 {}
T {SLAVE ON LQ} 2460 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 -400 0 0 {name=MST1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2540 -430 0 1 {name=l165 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 2500 -400 0 0 {name=l166 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 2540 -370 0 1 {name=l167 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 2540 -400 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {slave gate, open while CLK is low} 2460 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 -230 0 0 {name=MST2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2540 -200 0 1 {name=l169 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 2500 -230 0 0 {name=l170 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 2540 -260 0 1 {name=l171 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 2540 -230 0 1 {name=l172 sig_type=std_logic lab=VDD}
T {slave gate} 2460 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 -60 0 0 {name=MSI1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2540 -30 0 1 {name=l173 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 2500 -60 0 0 {name=l174 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 2540 -90 0 1 {name=l175 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2540 -60 0 1 {name=l176 sig_type=std_logic lab=VDD}
T {minimum inverter} 2460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 110 0 0 {name=MSI2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2540 80 0 1 {name=l177 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 2500 110 0 0 {name=l178 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 2540 140 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2540 110 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {minimum inverter} 2460 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 280 0 0 {name=MSF1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2540 310 0 1 {name=l181 sig_type=std_logic lab=sfp}
C {devices/lab_pin.sym} 2500 280 0 0 {name=l182 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 2540 250 0 1 {name=l183 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2540 280 0 1 {name=l184 sig_type=std_logic lab=VDD}
T {weak keeper} 2460 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 450 0 0 {name=MSF2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2540 480 0 1 {name=l185 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 2500 450 0 0 {name=l186 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 2540 420 0 1 {name=l187 sig_type=std_logic lab=sfp}
C {devices/lab_pin.sym} 2540 450 0 1 {name=l188 sig_type=std_logic lab=VDD}
T {keeper on while CLK is high} 2460 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 620 0 0 {name=MSF3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2540 590 0 1 {name=l189 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 2500 620 0 0 {name=l190 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 2540 650 0 1 {name=l191 sig_type=std_logic lab=sfn}
C {devices/lab_pin.sym} 2540 620 0 1 {name=l192 sig_type=std_logic lab=VSS}
T {keeper on while CLK is high} 2460 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 790 0 0 {name=MSF4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2540 760 0 1 {name=l193 sig_type=std_logic lab=sfn}
C {devices/lab_pin.sym} 2500 790 0 0 {name=l194 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 2540 820 0 1 {name=l195 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2540 790 0 1 {name=l196 sig_type=std_logic lab=VSS}
T {weak keeper} 2460 830 0 0 0.2 0.2 {}
T {MASTER ON LQB} 2880 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 -400 0 0 {name=MMT1b
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2960 -430 0 1 {name=l197 sig_type=std_logic lab=lqb}
C {devices/lab_pin.sym} 2920 -400 0 0 {name=l198 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 2960 -370 0 1 {name=l199 sig_type=std_logic lab=m1b}
C {devices/lab_pin.sym} 2960 -400 0 1 {name=l200 sig_type=std_logic lab=VSS}
T {master gate, open while CLK is high} 2880 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 -230 0 0 {name=MMT2b
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2960 -200 0 1 {name=l201 sig_type=std_logic lab=lqb}
C {devices/lab_pin.sym} 2920 -230 0 0 {name=l202 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 2960 -260 0 1 {name=l203 sig_type=std_logic lab=m1b}
C {devices/lab_pin.sym} 2960 -230 0 1 {name=l204 sig_type=std_logic lab=VDD}
T {master gate} 2880 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 -60 0 0 {name=MMI1b
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2960 -30 0 1 {name=l205 sig_type=std_logic lab=m2b}
C {devices/lab_pin.sym} 2920 -60 0 0 {name=l206 sig_type=std_logic lab=m1b}
C {devices/lab_pin.sym} 2960 -90 0 1 {name=l207 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2960 -60 0 1 {name=l208 sig_type=std_logic lab=VDD}
T {minimum inverter} 2880 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 110 0 0 {name=MMI2b
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2960 80 0 1 {name=l209 sig_type=std_logic lab=m2b}
C {devices/lab_pin.sym} 2920 110 0 0 {name=l210 sig_type=std_logic lab=m1b}
C {devices/lab_pin.sym} 2960 140 0 1 {name=l211 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2960 110 0 1 {name=l212 sig_type=std_logic lab=VSS}
T {minimum inverter} 2880 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 280 0 0 {name=MMF1b
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2960 310 0 1 {name=l213 sig_type=std_logic lab=mfpb}
C {devices/lab_pin.sym} 2920 280 0 0 {name=l214 sig_type=std_logic lab=m2b}
C {devices/lab_pin.sym} 2960 250 0 1 {name=l215 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2960 280 0 1 {name=l216 sig_type=std_logic lab=VDD}
T {weak keeper} 2880 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 450 0 0 {name=MMF2b
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2960 480 0 1 {name=l217 sig_type=std_logic lab=m1b}
C {devices/lab_pin.sym} 2920 450 0 0 {name=l218 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 2960 420 0 1 {name=l219 sig_type=std_logic lab=mfpb}
C {devices/lab_pin.sym} 2960 450 0 1 {name=l220 sig_type=std_logic lab=VDD}
T {keeper on while CLK is low} 2880 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 620 0 0 {name=MMF3b
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2960 590 0 1 {name=l221 sig_type=std_logic lab=m1b}
C {devices/lab_pin.sym} 2920 620 0 0 {name=l222 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 2960 650 0 1 {name=l223 sig_type=std_logic lab=mfnb}
C {devices/lab_pin.sym} 2960 620 0 1 {name=l224 sig_type=std_logic lab=VSS}
T {keeper on while CLK is low} 2880 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 790 0 0 {name=MMF4b
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2960 760 0 1 {name=l225 sig_type=std_logic lab=mfnb}
C {devices/lab_pin.sym} 2920 790 0 0 {name=l226 sig_type=std_logic lab=m2b}
C {devices/lab_pin.sym} 2960 820 0 1 {name=l227 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2960 790 0 1 {name=l228 sig_type=std_logic lab=VSS}
T {weak keeper} 2880 830 0 0 0.2 0.2 {}
T {SLAVE ON LQB} 3300 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 -400 0 0 {name=MST1b
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3380 -430 0 1 {name=l229 sig_type=std_logic lab=m2b}
C {devices/lab_pin.sym} 3340 -400 0 0 {name=l230 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 3380 -370 0 1 {name=l231 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 3380 -400 0 1 {name=l232 sig_type=std_logic lab=VSS}
T {slave gate, open while CLK is low} 3300 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 -230 0 0 {name=MST2b
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3380 -200 0 1 {name=l233 sig_type=std_logic lab=m2b}
C {devices/lab_pin.sym} 3340 -230 0 0 {name=l234 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 3380 -260 0 1 {name=l235 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 3380 -230 0 1 {name=l236 sig_type=std_logic lab=VDD}
T {slave gate} 3300 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 -60 0 0 {name=MSI1b
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3380 -30 0 1 {name=l237 sig_type=std_logic lab=s2b}
C {devices/lab_pin.sym} 3340 -60 0 0 {name=l238 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 3380 -90 0 1 {name=l239 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3380 -60 0 1 {name=l240 sig_type=std_logic lab=VDD}
T {minimum inverter} 3300 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 110 0 0 {name=MSI2b
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3380 80 0 1 {name=l241 sig_type=std_logic lab=s2b}
C {devices/lab_pin.sym} 3340 110 0 0 {name=l242 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 3380 140 0 1 {name=l243 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3380 110 0 1 {name=l244 sig_type=std_logic lab=VSS}
T {minimum inverter} 3300 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 280 0 0 {name=MSF1b
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3380 310 0 1 {name=l245 sig_type=std_logic lab=sfpb}
C {devices/lab_pin.sym} 3340 280 0 0 {name=l246 sig_type=std_logic lab=s2b}
C {devices/lab_pin.sym} 3380 250 0 1 {name=l247 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3380 280 0 1 {name=l248 sig_type=std_logic lab=VDD}
T {weak keeper} 3300 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 450 0 0 {name=MSF2b
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3380 480 0 1 {name=l249 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 3340 450 0 0 {name=l250 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 3380 420 0 1 {name=l251 sig_type=std_logic lab=sfpb}
C {devices/lab_pin.sym} 3380 450 0 1 {name=l252 sig_type=std_logic lab=VDD}
T {keeper on while CLK is high} 3300 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 620 0 0 {name=MSF3b
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3380 590 0 1 {name=l253 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 3340 620 0 0 {name=l254 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 3380 650 0 1 {name=l255 sig_type=std_logic lab=sfnb}
C {devices/lab_pin.sym} 3380 620 0 1 {name=l256 sig_type=std_logic lab=VSS}
T {keeper on while CLK is high} 3300 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 790 0 0 {name=MSF4b
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3380 760 0 1 {name=l257 sig_type=std_logic lab=sfnb}
C {devices/lab_pin.sym} 3340 790 0 0 {name=l258 sig_type=std_logic lab=s2b}
C {devices/lab_pin.sym} 3380 820 0 1 {name=l259 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3380 790 0 1 {name=l260 sig_type=std_logic lab=VSS}
T {weak keeper} 3300 830 0 0 0.2 0.2 {}
T {OUTPUT BUFFERS} 3720 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3780 -400 0 0 {name=MOQ1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3800 -370 0 1 {name=l261 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 3760 -400 0 0 {name=l262 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 3800 -430 0 1 {name=l263 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3800 -400 0 1 {name=l264 sig_type=std_logic lab=VDD}
T {drives the DAC driver's D input and the route} 3720 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3780 -230 0 0 {name=MOQ2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3800 -260 0 1 {name=l265 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 3760 -230 0 0 {name=l266 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 3800 -200 0 1 {name=l267 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3800 -230 0 1 {name=l268 sig_type=std_logic lab=VSS}
T {drives the DAC driver's D input and the route} 3720 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3780 -60 0 0 {name=MOB1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3800 -30 0 1 {name=l269 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 3760 -60 0 0 {name=l270 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 3800 -90 0 1 {name=l271 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3800 -60 0 1 {name=l272 sig_type=std_logic lab=VDD}
T {twin of MOQ1 on the second flip-flop} 3720 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3780 110 0 0 {name=MOB2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3800 80 0 1 {name=l273 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 3760 110 0 0 {name=l274 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 3800 140 0 1 {name=l275 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3800 110 0 1 {name=l276 sig_type=std_logic lab=VSS}
T {twin of MOQ2} 3720 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3780 280 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 3780 250 0 1 {name=l277 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 3780 310 0 1 {name=l278 sig_type=std_logic lab=VSS}
T {route to the DAC driver} 3720 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3780 450 0 0 {name=CW6 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 3780 420 0 1 {name=l279 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 3780 480 0 1 {name=l280 sig_type=std_logic lab=VSS}
T {twin route to the DAC driver} 3720 490 0 0 0.2 0.2 {}
