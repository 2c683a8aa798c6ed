v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/typeout_cmp.py with xschem/sheet.py: edit those and run xschem/typeout_cmp.py again, not this file.} -400 -190 0 0 0.25 0.25 {}
T {Wire loads are estimated at 2 fF for a local net, 6 fF for the clock spine and 10 fF for the route to the DAC drivers.
Every net carries one, the stack and keeper nodes included.} -400 -152 0 0 0.25 0.25 {}
T {The latch is driven through two inverters per side. Driven directly, its input capacitance follows the stored state
and gave the StrongARM a hysteresis larger than 1 mV.} -400 -96 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 60 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 90 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 120 0 0 {name=p3 lab=INP}
C {devices/iopin.sym} -400 150 0 0 {name=p4 lab=INN}
C {devices/iopin.sym} -400 180 0 0 {name=p5 lab=CLK}
C {devices/iopin.sym} -400 210 0 0 {name=p6 lab=Q}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=QB}
T {CLOCK BUFFER} 20 10 0 0 0.5 0.5 {}
L 4 0 0 930 0 {dash=8}
L 4 930 0 930 551 {dash=8}
L 4 930 551 0 551 {dash=8}
L 4 0 551 0 0 {dash=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 110 155 0 0 {name=MCKP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 130 185 3 0 {name=l1 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 90 155 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 130 125 1 0 {name=l3 sig_type=std_logic lab=VDD}
N 130 155 210 155 {lab=VDD}
C {devices/lab_pin.sym} 210 155 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {first clock stage, light load on the
source} 50 255 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 110 395 0 0 {name=MCKN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 130 365 1 0 {name=l5 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 90 395 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 130 425 3 0 {name=l7 sig_type=std_logic lab=VSS}
N 130 395 210 395 {lab=VSS}
C {devices/lab_pin.sym} 210 395 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {first clock stage} 50 495 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 410 155 0 0 {name=MCKP2
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 430 185 3 0 {name=l9 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 390 155 0 0 {name=l10 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 430 125 1 0 {name=l11 sig_type=std_logic lab=VDD}
N 430 155 510 155 {lab=VDD}
C {devices/lab_pin.sym} 510 155 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {drives the tail, four resets and both
flip-flops} 350 255 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 410 395 0 0 {name=MCKN2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 430 365 1 0 {name=l13 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 390 395 0 0 {name=l14 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 430 425 3 0 {name=l15 sig_type=std_logic lab=VSS}
N 430 395 510 395 {lab=VSS}
C {devices/lab_pin.sym} 510 395 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {drives the tail, four resets and both
flip-flops} 350 495 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 710 155 0 0 {name=CW1
model=cparasitic
C=6f
spiceprefix=X
}
C {devices/lab_pin.sym} 710 125 0 0 {name=l17 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 710 185 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {clock spine} 650 215 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 710 395 0 0 {name=CW2
model=cparasitic
C=3f
spiceprefix=X
}
C {devices/lab_pin.sym} 710 365 0 0 {name=l19 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 710 425 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {short local route} 650 455 0 0 0.25 0.25 {}
T {STRONGARM} 1030 10 0 0 0.5 0.5 {}
L 4 1010 0 1640 0 {dash=8}
L 4 1640 0 1640 1031 {dash=8}
L 4 1640 1031 1010 1031 {dash=8}
L 4 1010 1031 1010 0 {dash=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1270 875 0 0 {name=MT
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1290 845 1 0 {name=l21 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1250 875 0 0 {name=l22 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1290 905 3 0 {name=l23 sig_type=std_logic lab=VSS}
N 1290 875 1370 875 {lab=VSS}
C {devices/lab_pin.sym} 1370 875 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {tail, strong enough to pull the sources
near VSS} 1210 975 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 635 0 0 {name=MIP
l=6u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 605 1 0 {name=l25 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1100 635 0 0 {name=l26 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1140 665 3 0 {name=l27 sig_type=std_logic lab=tail}
N 1140 635 1220 635 {lab=VSS}
C {devices/lab_pin.sym} 1220 635 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {unit length tracks VCM, 24 um2 for
offset} 1060 735 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 635 0 0 {name=MIN
l=6u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1440 605 1 0 {name=l29 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1400 635 0 0 {name=l30 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1440 665 3 0 {name=l31 sig_type=std_logic lab=tail}
N 1440 635 1520 635 {lab=VSS}
C {devices/lab_pin.sym} 1520 635 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {unit length tracks VCM, 24 um2 for
offset} 1360 735 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 395 0 0 {name=MLP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 365 1 0 {name=l33 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} 1100 395 0 0 {name=l34 sig_type=std_logic lab=resetb}
C {devices/lab_pin.sym} 1140 425 3 0 {name=l35 sig_type=std_logic lab=xp}
N 1140 395 1220 395 {lab=VSS}
C {devices/lab_pin.sym} 1220 395 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {regeneration, short for speed} 1060 495 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 395 0 0 {name=MLN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1440 365 1 0 {name=l37 sig_type=std_logic lab=resetb}
C {devices/lab_pin.sym} 1400 395 0 0 {name=l38 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} 1440 425 3 0 {name=l39 sig_type=std_logic lab=xn}
N 1440 395 1520 395 {lab=VSS}
C {devices/lab_pin.sym} 1520 395 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {regeneration, short for speed} 1360 495 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 155 0 0 {name=MPP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 185 3 0 {name=l41 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} 1100 155 0 0 {name=l42 sig_type=std_logic lab=resetb}
C {devices/lab_pin.sym} 1140 125 1 0 {name=l43 sig_type=std_logic lab=VDD}
N 1140 155 1220 155 {lab=VDD}
C {devices/lab_pin.sym} 1220 155 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {regeneration and restore to VDD} 1060 255 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 155 0 0 {name=MPN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1440 185 3 0 {name=l45 sig_type=std_logic lab=resetb}
C {devices/lab_pin.sym} 1400 155 0 0 {name=l46 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} 1440 125 1 0 {name=l47 sig_type=std_logic lab=VDD}
N 1440 155 1520 155 {lab=VDD}
C {devices/lab_pin.sym} 1520 155 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {regeneration and restore to VDD} 1360 255 0 0 0.25 0.25 {}
T {STRONGARM RESET} 1740 10 0 0 0.5 0.5 {}
L 4 1720 0 2350 0 {dash=8}
L 4 2350 0 2350 733 {dash=8}
L 4 2350 733 1720 733 {dash=8}
L 4 1720 733 1720 0 {dash=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1830 155 0 0 {name=MRS
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1850 185 3 0 {name=l49 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} 1810 155 0 0 {name=l50 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1850 125 1 0 {name=l51 sig_type=std_logic lab=VDD}
N 1850 155 1930 155 {lab=VDD}
C {devices/lab_pin.sym} 1930 155 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {output reset, settles in a few ns} 1770 255 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2130 155 0 0 {name=MRR
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2150 185 3 0 {name=l53 sig_type=std_logic lab=resetb}
C {devices/lab_pin.sym} 2110 155 0 0 {name=l54 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 2150 125 1 0 {name=l55 sig_type=std_logic lab=VDD}
N 2150 155 2230 155 {lab=VDD}
C {devices/lab_pin.sym} 2230 155 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {output reset} 2070 255 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1830 395 0 0 {name=MRP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1850 425 3 0 {name=l57 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1810 395 0 0 {name=l58 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1850 365 1 0 {name=l59 sig_type=std_logic lab=VDD}
N 1850 395 1930 395 {lab=VDD}
C {devices/lab_pin.sym} 1930 395 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {clears the pair drain, no memory} 1770 495 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2130 395 0 0 {name=MRN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2150 425 3 0 {name=l61 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 2110 395 0 0 {name=l62 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 2150 365 1 0 {name=l63 sig_type=std_logic lab=VDD}
N 2150 395 2230 395 {lab=VDD}
C {devices/lab_pin.sym} 2230 395 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {clears the pair drain, no memory} 2070 495 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1830 635 0 0 {name=CW3
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 1830 605 0 0 {name=l65 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} 1830 665 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {short local routes} 1770 695 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2130 635 0 0 {name=CW4
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 2130 605 0 0 {name=l67 sig_type=std_logic lab=resetb}
C {devices/lab_pin.sym} 2130 665 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {short local routes} 2070 695 0 0 0.25 0.25 {}
T {OUTPUT ISOLATION (set side, reset side)} 20 1121 0 0 0.5 0.5 {}
L 4 0 1111 630 1111 {dash=8}
L 4 630 1111 630 2124 {dash=8}
L 4 630 2124 0 2124 {dash=8}
L 4 0 2124 0 1111 {dash=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 110 1266 0 0 {name=MIS1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 130 1296 3 0 {name=l69 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 90 1266 0 0 {name=l70 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} 130 1236 1 0 {name=l71 sig_type=std_logic lab=VDD}
N 130 1266 210 1266 {lab=VDD}
C {devices/lab_pin.sym} 210 1266 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {minimum, equal load on both outputs} 50 1366 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 110 1506 0 0 {name=MIS2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 130 1476 1 0 {name=l73 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 90 1506 0 0 {name=l74 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} 130 1536 3 0 {name=l75 sig_type=std_logic lab=VSS}
N 130 1506 210 1506 {lab=VSS}
C {devices/lab_pin.sym} 210 1506 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {minimum, equal load on both outputs} 50 1606 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 110 1746 0 0 {name=MIS3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 130 1776 3 0 {name=l77 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 90 1746 0 0 {name=l78 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 130 1716 1 0 {name=l79 sig_type=std_logic lab=VDD}
N 130 1746 210 1746 {lab=VDD}
C {devices/lab_pin.sym} 210 1746 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {drives the latch input} 50 1846 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 110 1986 0 0 {name=MIS4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 130 1956 1 0 {name=l81 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 90 1986 0 0 {name=l82 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 130 2016 3 0 {name=l83 sig_type=std_logic lab=VSS}
N 130 1986 210 1986 {lab=VSS}
C {devices/lab_pin.sym} 210 1986 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {drives the latch input} 50 2086 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 410 1266 0 0 {name=MIR1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 430 1296 3 0 {name=l85 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 390 1266 0 0 {name=l86 sig_type=std_logic lab=resetb}
C {devices/lab_pin.sym} 430 1236 1 0 {name=l87 sig_type=std_logic lab=VDD}
N 430 1266 510 1266 {lab=VDD}
C {devices/lab_pin.sym} 510 1266 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {twin of MIS1} 350 1366 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 410 1506 0 0 {name=MIR2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 430 1476 1 0 {name=l89 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 390 1506 0 0 {name=l90 sig_type=std_logic lab=resetb}
C {devices/lab_pin.sym} 430 1536 3 0 {name=l91 sig_type=std_logic lab=VSS}
N 430 1506 510 1506 {lab=VSS}
C {devices/lab_pin.sym} 510 1506 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {twin of MIS2} 350 1606 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 410 1746 0 0 {name=MIR3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 430 1776 3 0 {name=l93 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 390 1746 0 0 {name=l94 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 430 1716 1 0 {name=l95 sig_type=std_logic lab=VDD}
N 430 1746 510 1746 {lab=VDD}
C {devices/lab_pin.sym} 510 1746 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {twin of MIS3} 350 1846 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 410 1986 0 0 {name=MIR4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 430 1956 1 0 {name=l97 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 390 1986 0 0 {name=l98 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 430 2016 3 0 {name=l99 sig_type=std_logic lab=VSS}
N 430 1986 510 1986 {lab=VSS}
C {devices/lab_pin.sym} 510 1986 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {twin of MIS4} 350 2086 0 0 0.25 0.25 {}
T {NAND SR LATCH (LQ side, LQB side)} 730 1121 0 0 0.5 0.5 {}
L 4 710 1111 1340 1111 {dash=8}
L 4 1340 1111 1340 2124 {dash=8}
L 4 1340 2124 710 2124 {dash=8}
L 4 710 2124 710 1111 {dash=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 1266 0 0 {name=MSP1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 840 1296 3 0 {name=l101 sig_type=std_logic lab=lq}
C {devices/lab_pin.sym} 800 1266 0 0 {name=l102 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 840 1236 1 0 {name=l103 sig_type=std_logic lab=VDD}
N 840 1266 920 1266 {lab=VDD}
C {devices/lab_pin.sym} 920 1266 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {set pull-up} 760 1366 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 1506 0 0 {name=MSP2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 840 1536 3 0 {name=l105 sig_type=std_logic lab=lq}
C {devices/lab_pin.sym} 800 1506 0 0 {name=l106 sig_type=std_logic lab=lqb}
C {devices/lab_pin.sym} 840 1476 1 0 {name=l107 sig_type=std_logic lab=VDD}
N 840 1506 920 1506 {lab=VDD}
C {devices/lab_pin.sym} 920 1506 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {hold pull-up} 760 1606 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1746 0 0 {name=MSN1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 840 1716 1 0 {name=l109 sig_type=std_logic lab=lq}
C {devices/lab_pin.sym} 800 1746 0 0 {name=l110 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 840 1776 3 0 {name=l111 sig_type=std_logic lab=sa}
N 840 1746 920 1746 {lab=VSS}
C {devices/lab_pin.sym} 920 1746 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {series pair, twice the unit} 760 1846 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1986 0 0 {name=MSN2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 840 1956 1 0 {name=l113 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 800 1986 0 0 {name=l114 sig_type=std_logic lab=lqb}
C {devices/lab_pin.sym} 840 2016 3 0 {name=l115 sig_type=std_logic lab=VSS}
N 840 1986 920 1986 {lab=VSS}
C {devices/lab_pin.sym} 920 1986 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {series pair, twice the unit} 760 2086 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1266 0 0 {name=MQP1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 1296 3 0 {name=l117 sig_type=std_logic lab=lqb}
C {devices/lab_pin.sym} 1100 1266 0 0 {name=l118 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 1140 1236 1 0 {name=l119 sig_type=std_logic lab=VDD}
N 1140 1266 1220 1266 {lab=VDD}
C {devices/lab_pin.sym} 1220 1266 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {reset pull-up} 1060 1366 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1506 0 0 {name=MQP2
l=0.13u
w=0.7u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 1536 3 0 {name=l121 sig_type=std_logic lab=lqb}
C {devices/lab_pin.sym} 1100 1506 0 0 {name=l122 sig_type=std_logic lab=lq}
C {devices/lab_pin.sym} 1140 1476 1 0 {name=l123 sig_type=std_logic lab=VDD}
N 1140 1506 1220 1506 {lab=VDD}
C {devices/lab_pin.sym} 1220 1506 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {hold pull-up, wider to tip the latch at
power-up} 1060 1606 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1746 0 0 {name=MQN1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 1716 1 0 {name=l125 sig_type=std_logic lab=lqb}
C {devices/lab_pin.sym} 1100 1746 0 0 {name=l126 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 1140 1776 3 0 {name=l127 sig_type=std_logic lab=ra}
N 1140 1746 1220 1746 {lab=VSS}
C {devices/lab_pin.sym} 1220 1746 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {series pair, twice the unit} 1060 1846 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1986 0 0 {name=MQN2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 1956 1 0 {name=l129 sig_type=std_logic lab=ra}
C {devices/lab_pin.sym} 1100 1986 0 0 {name=l130 sig_type=std_logic lab=lq}
C {devices/lab_pin.sym} 1140 2016 3 0 {name=l131 sig_type=std_logic lab=VSS}
N 1140 1986 1220 1986 {lab=VSS}
C {devices/lab_pin.sym} 1220 1986 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {series pair, twice the unit} 1060 2086 0 0 0.25 0.25 {}
T {FLIP-FLOP ON LQ (master, slave)} 20 2214 0 0 0.5 0.5 {}
L 4 0 2204 630 2204 {dash=8}
L 4 630 2204 630 4177 {dash=8}
L 4 630 4177 0 4177 {dash=8}
L 4 0 4177 0 2204 {dash=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 110 2359 0 0 {name=MMT1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 130 2329 1 0 {name=l133 sig_type=std_logic lab=lq}
C {devices/lab_pin.sym} 90 2359 0 0 {name=l134 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 130 2389 3 0 {name=l135 sig_type=std_logic lab=m1}
N 130 2359 210 2359 {lab=VSS}
C {devices/lab_pin.sym} 210 2359 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {master gate, open while CLK is high} 50 2459 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 110 2599 0 0 {name=MMT2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 130 2629 3 0 {name=l137 sig_type=std_logic lab=lq}
C {devices/lab_pin.sym} 90 2599 0 0 {name=l138 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 130 2569 1 0 {name=l139 sig_type=std_logic lab=m1}
N 130 2599 210 2599 {lab=VDD}
C {devices/lab_pin.sym} 210 2599 0 1 {name=l140 sig_type=std_logic lab=VDD}
T {master gate} 50 2699 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 110 2839 0 0 {name=MMI1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 130 2869 3 0 {name=l141 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 90 2839 0 0 {name=l142 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 130 2809 1 0 {name=l143 sig_type=std_logic lab=VDD}
N 130 2839 210 2839 {lab=VDD}
C {devices/lab_pin.sym} 210 2839 0 1 {name=l144 sig_type=std_logic lab=VDD}
T {minimum inverter} 50 2939 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 110 3079 0 0 {name=MMI2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 130 3049 1 0 {name=l145 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 90 3079 0 0 {name=l146 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 130 3109 3 0 {name=l147 sig_type=std_logic lab=VSS}
N 130 3079 210 3079 {lab=VSS}
C {devices/lab_pin.sym} 210 3079 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {minimum inverter} 50 3179 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 110 3319 0 0 {name=MMF1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 130 3349 3 0 {name=l149 sig_type=std_logic lab=mfp}
C {devices/lab_pin.sym} 90 3319 0 0 {name=l150 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 130 3289 1 0 {name=l151 sig_type=std_logic lab=VDD}
N 130 3319 210 3319 {lab=VDD}
C {devices/lab_pin.sym} 210 3319 0 1 {name=l152 sig_type=std_logic lab=VDD}
T {weak keeper} 50 3419 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 110 3559 0 0 {name=MMF2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 130 3589 3 0 {name=l153 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 90 3559 0 0 {name=l154 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 130 3529 1 0 {name=l155 sig_type=std_logic lab=mfp}
N 130 3559 210 3559 {lab=VDD}
C {devices/lab_pin.sym} 210 3559 0 1 {name=l156 sig_type=std_logic lab=VDD}
T {keeper on while CLK is low} 50 3659 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 110 3799 0 0 {name=MMF3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 130 3769 1 0 {name=l157 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 90 3799 0 0 {name=l158 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 130 3829 3 0 {name=l159 sig_type=std_logic lab=mfn}
N 130 3799 210 3799 {lab=VSS}
C {devices/lab_pin.sym} 210 3799 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {keeper on while CLK is low} 50 3899 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 110 4039 0 0 {name=MMF4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 130 4009 1 0 {name=l161 sig_type=std_logic lab=mfn}
C {devices/lab_pin.sym} 90 4039 0 0 {name=l162 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 130 4069 3 0 {name=l163 sig_type=std_logic lab=VSS}
N 130 4039 210 4039 {lab=VSS}
C {devices/lab_pin.sym} 210 4039 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {weak keeper} 50 4139 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 410 2359 0 0 {name=MST1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 430 2329 1 0 {name=l165 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 390 2359 0 0 {name=l166 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 430 2389 3 0 {name=l167 sig_type=std_logic lab=s1}
N 430 2359 510 2359 {lab=VSS}
C {devices/lab_pin.sym} 510 2359 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {slave gate, open while CLK is low} 350 2459 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 410 2599 0 0 {name=MST2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 430 2629 3 0 {name=l169 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 390 2599 0 0 {name=l170 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 430 2569 1 0 {name=l171 sig_type=std_logic lab=s1}
N 430 2599 510 2599 {lab=VDD}
C {devices/lab_pin.sym} 510 2599 0 1 {name=l172 sig_type=std_logic lab=VDD}
T {slave gate} 350 2699 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 410 2839 0 0 {name=MSI1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 430 2869 3 0 {name=l173 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 390 2839 0 0 {name=l174 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 430 2809 1 0 {name=l175 sig_type=std_logic lab=VDD}
N 430 2839 510 2839 {lab=VDD}
C {devices/lab_pin.sym} 510 2839 0 1 {name=l176 sig_type=std_logic lab=VDD}
T {minimum inverter} 350 2939 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 410 3079 0 0 {name=MSI2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 430 3049 1 0 {name=l177 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 390 3079 0 0 {name=l178 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 430 3109 3 0 {name=l179 sig_type=std_logic lab=VSS}
N 430 3079 510 3079 {lab=VSS}
C {devices/lab_pin.sym} 510 3079 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {minimum inverter} 350 3179 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 410 3319 0 0 {name=MSF1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 430 3349 3 0 {name=l181 sig_type=std_logic lab=sfp}
C {devices/lab_pin.sym} 390 3319 0 0 {name=l182 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 430 3289 1 0 {name=l183 sig_type=std_logic lab=VDD}
N 430 3319 510 3319 {lab=VDD}
C {devices/lab_pin.sym} 510 3319 0 1 {name=l184 sig_type=std_logic lab=VDD}
T {weak keeper} 350 3419 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 410 3559 0 0 {name=MSF2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 430 3589 3 0 {name=l185 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 390 3559 0 0 {name=l186 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 430 3529 1 0 {name=l187 sig_type=std_logic lab=sfp}
N 430 3559 510 3559 {lab=VDD}
C {devices/lab_pin.sym} 510 3559 0 1 {name=l188 sig_type=std_logic lab=VDD}
T {keeper on while CLK is high} 350 3659 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 410 3799 0 0 {name=MSF3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 430 3769 1 0 {name=l189 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 390 3799 0 0 {name=l190 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 430 3829 3 0 {name=l191 sig_type=std_logic lab=sfn}
N 430 3799 510 3799 {lab=VSS}
C {devices/lab_pin.sym} 510 3799 0 1 {name=l192 sig_type=std_logic lab=VSS}
T {keeper on while CLK is high} 350 3899 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 410 4039 0 0 {name=MSF4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 430 4009 1 0 {name=l193 sig_type=std_logic lab=sfn}
C {devices/lab_pin.sym} 390 4039 0 0 {name=l194 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 430 4069 3 0 {name=l195 sig_type=std_logic lab=VSS}
N 430 4039 510 4039 {lab=VSS}
C {devices/lab_pin.sym} 510 4039 0 1 {name=l196 sig_type=std_logic lab=VSS}
T {weak keeper} 350 4139 0 0 0.25 0.25 {}
T {FLIP-FLOP ON LQB (master, slave)} 730 2214 0 0 0.5 0.5 {}
L 4 710 2204 1340 2204 {dash=8}
L 4 1340 2204 1340 4177 {dash=8}
L 4 1340 4177 710 4177 {dash=8}
L 4 710 4177 710 2204 {dash=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 2359 0 0 {name=MMT1b
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 840 2329 1 0 {name=l197 sig_type=std_logic lab=lqb}
C {devices/lab_pin.sym} 800 2359 0 0 {name=l198 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 840 2389 3 0 {name=l199 sig_type=std_logic lab=m1b}
N 840 2359 920 2359 {lab=VSS}
C {devices/lab_pin.sym} 920 2359 0 1 {name=l200 sig_type=std_logic lab=VSS}
T {master gate, open while CLK is high} 760 2459 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 2599 0 0 {name=MMT2b
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 840 2629 3 0 {name=l201 sig_type=std_logic lab=lqb}
C {devices/lab_pin.sym} 800 2599 0 0 {name=l202 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 840 2569 1 0 {name=l203 sig_type=std_logic lab=m1b}
N 840 2599 920 2599 {lab=VDD}
C {devices/lab_pin.sym} 920 2599 0 1 {name=l204 sig_type=std_logic lab=VDD}
T {master gate} 760 2699 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 2839 0 0 {name=MMI1b
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 840 2869 3 0 {name=l205 sig_type=std_logic lab=m2b}
C {devices/lab_pin.sym} 800 2839 0 0 {name=l206 sig_type=std_logic lab=m1b}
C {devices/lab_pin.sym} 840 2809 1 0 {name=l207 sig_type=std_logic lab=VDD}
N 840 2839 920 2839 {lab=VDD}
C {devices/lab_pin.sym} 920 2839 0 1 {name=l208 sig_type=std_logic lab=VDD}
T {minimum inverter} 760 2939 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 3079 0 0 {name=MMI2b
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 840 3049 1 0 {name=l209 sig_type=std_logic lab=m2b}
C {devices/lab_pin.sym} 800 3079 0 0 {name=l210 sig_type=std_logic lab=m1b}
C {devices/lab_pin.sym} 840 3109 3 0 {name=l211 sig_type=std_logic lab=VSS}
N 840 3079 920 3079 {lab=VSS}
C {devices/lab_pin.sym} 920 3079 0 1 {name=l212 sig_type=std_logic lab=VSS}
T {minimum inverter} 760 3179 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 3319 0 0 {name=MMF1b
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 840 3349 3 0 {name=l213 sig_type=std_logic lab=mfpb}
C {devices/lab_pin.sym} 800 3319 0 0 {name=l214 sig_type=std_logic lab=m2b}
C {devices/lab_pin.sym} 840 3289 1 0 {name=l215 sig_type=std_logic lab=VDD}
N 840 3319 920 3319 {lab=VDD}
C {devices/lab_pin.sym} 920 3319 0 1 {name=l216 sig_type=std_logic lab=VDD}
T {weak keeper} 760 3419 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 3559 0 0 {name=MMF2b
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 840 3589 3 0 {name=l217 sig_type=std_logic lab=m1b}
C {devices/lab_pin.sym} 800 3559 0 0 {name=l218 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 840 3529 1 0 {name=l219 sig_type=std_logic lab=mfpb}
N 840 3559 920 3559 {lab=VDD}
C {devices/lab_pin.sym} 920 3559 0 1 {name=l220 sig_type=std_logic lab=VDD}
T {keeper on while CLK is low} 760 3659 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 3799 0 0 {name=MMF3b
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 840 3769 1 0 {name=l221 sig_type=std_logic lab=m1b}
C {devices/lab_pin.sym} 800 3799 0 0 {name=l222 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 840 3829 3 0 {name=l223 sig_type=std_logic lab=mfnb}
N 840 3799 920 3799 {lab=VSS}
C {devices/lab_pin.sym} 920 3799 0 1 {name=l224 sig_type=std_logic lab=VSS}
T {keeper on while CLK is low} 760 3899 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 4039 0 0 {name=MMF4b
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 840 4009 1 0 {name=l225 sig_type=std_logic lab=mfnb}
C {devices/lab_pin.sym} 800 4039 0 0 {name=l226 sig_type=std_logic lab=m2b}
C {devices/lab_pin.sym} 840 4069 3 0 {name=l227 sig_type=std_logic lab=VSS}
N 840 4039 920 4039 {lab=VSS}
C {devices/lab_pin.sym} 920 4039 0 1 {name=l228 sig_type=std_logic lab=VSS}
T {weak keeper} 760 4139 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2359 0 0 {name=MST1b
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 2329 1 0 {name=l229 sig_type=std_logic lab=m2b}
C {devices/lab_pin.sym} 1100 2359 0 0 {name=l230 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1140 2389 3 0 {name=l231 sig_type=std_logic lab=s1b}
N 1140 2359 1220 2359 {lab=VSS}
C {devices/lab_pin.sym} 1220 2359 0 1 {name=l232 sig_type=std_logic lab=VSS}
T {slave gate, open while CLK is low} 1060 2459 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 2599 0 0 {name=MST2b
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 2629 3 0 {name=l233 sig_type=std_logic lab=m2b}
C {devices/lab_pin.sym} 1100 2599 0 0 {name=l234 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1140 2569 1 0 {name=l235 sig_type=std_logic lab=s1b}
N 1140 2599 1220 2599 {lab=VDD}
C {devices/lab_pin.sym} 1220 2599 0 1 {name=l236 sig_type=std_logic lab=VDD}
T {slave gate} 1060 2699 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 2839 0 0 {name=MSI1b
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 2869 3 0 {name=l237 sig_type=std_logic lab=s2b}
C {devices/lab_pin.sym} 1100 2839 0 0 {name=l238 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 1140 2809 1 0 {name=l239 sig_type=std_logic lab=VDD}
N 1140 2839 1220 2839 {lab=VDD}
C {devices/lab_pin.sym} 1220 2839 0 1 {name=l240 sig_type=std_logic lab=VDD}
T {minimum inverter} 1060 2939 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 3079 0 0 {name=MSI2b
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 3049 1 0 {name=l241 sig_type=std_logic lab=s2b}
C {devices/lab_pin.sym} 1100 3079 0 0 {name=l242 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 1140 3109 3 0 {name=l243 sig_type=std_logic lab=VSS}
N 1140 3079 1220 3079 {lab=VSS}
C {devices/lab_pin.sym} 1220 3079 0 1 {name=l244 sig_type=std_logic lab=VSS}
T {minimum inverter} 1060 3179 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 3319 0 0 {name=MSF1b
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 3349 3 0 {name=l245 sig_type=std_logic lab=sfpb}
C {devices/lab_pin.sym} 1100 3319 0 0 {name=l246 sig_type=std_logic lab=s2b}
C {devices/lab_pin.sym} 1140 3289 1 0 {name=l247 sig_type=std_logic lab=VDD}
N 1140 3319 1220 3319 {lab=VDD}
C {devices/lab_pin.sym} 1220 3319 0 1 {name=l248 sig_type=std_logic lab=VDD}
T {weak keeper} 1060 3419 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 3559 0 0 {name=MSF2b
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 3589 3 0 {name=l249 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 1100 3559 0 0 {name=l250 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1140 3529 1 0 {name=l251 sig_type=std_logic lab=sfpb}
N 1140 3559 1220 3559 {lab=VDD}
C {devices/lab_pin.sym} 1220 3559 0 1 {name=l252 sig_type=std_logic lab=VDD}
T {keeper on while CLK is high} 1060 3659 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 3799 0 0 {name=MSF3b
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 3769 1 0 {name=l253 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 1100 3799 0 0 {name=l254 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1140 3829 3 0 {name=l255 sig_type=std_logic lab=sfnb}
N 1140 3799 1220 3799 {lab=VSS}
C {devices/lab_pin.sym} 1220 3799 0 1 {name=l256 sig_type=std_logic lab=VSS}
T {keeper on while CLK is high} 1060 3899 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 4039 0 0 {name=MSF4b
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 4009 1 0 {name=l257 sig_type=std_logic lab=sfnb}
C {devices/lab_pin.sym} 1100 4039 0 0 {name=l258 sig_type=std_logic lab=s2b}
C {devices/lab_pin.sym} 1140 4069 3 0 {name=l259 sig_type=std_logic lab=VSS}
N 1140 4039 1220 4039 {lab=VSS}
C {devices/lab_pin.sym} 1220 4039 0 1 {name=l260 sig_type=std_logic lab=VSS}
T {weak keeper} 1060 4139 0 0 0.25 0.25 {}
T {OUTPUT BUFFERS} 1440 2214 0 0 0.5 0.5 {}
L 4 1420 2204 2350 2204 {dash=8}
L 4 2350 2204 2350 2755 {dash=8}
L 4 2350 2755 1420 2755 {dash=8}
L 4 1420 2755 1420 2204 {dash=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1530 2359 0 0 {name=MOQ1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1550 2389 3 0 {name=l261 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1510 2359 0 0 {name=l262 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1550 2329 1 0 {name=l263 sig_type=std_logic lab=VDD}
N 1550 2359 1630 2359 {lab=VDD}
C {devices/lab_pin.sym} 1630 2359 0 1 {name=l264 sig_type=std_logic lab=VDD}
T {drives the DAC driver's D input and the
route} 1470 2459 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1530 2599 0 0 {name=MOQ2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1550 2569 1 0 {name=l265 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1510 2599 0 0 {name=l266 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1550 2629 3 0 {name=l267 sig_type=std_logic lab=VSS}
N 1550 2599 1630 2599 {lab=VSS}
C {devices/lab_pin.sym} 1630 2599 0 1 {name=l268 sig_type=std_logic lab=VSS}
T {drives the DAC driver's D input and the
route} 1470 2699 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1830 2359 0 0 {name=MOB1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1850 2389 3 0 {name=l269 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1810 2359 0 0 {name=l270 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 1850 2329 1 0 {name=l271 sig_type=std_logic lab=VDD}
N 1850 2359 1930 2359 {lab=VDD}
C {devices/lab_pin.sym} 1930 2359 0 1 {name=l272 sig_type=std_logic lab=VDD}
T {twin of MOQ1 on the second flip-flop} 1770 2459 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1830 2599 0 0 {name=MOB2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1850 2569 1 0 {name=l273 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1810 2599 0 0 {name=l274 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 1850 2629 3 0 {name=l275 sig_type=std_logic lab=VSS}
N 1850 2599 1930 2599 {lab=VSS}
C {devices/lab_pin.sym} 1930 2599 0 1 {name=l276 sig_type=std_logic lab=VSS}
T {twin of MOQ2} 1770 2699 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2130 2359 0 0 {name=CW5
model=cparasitic
C=10f
spiceprefix=X
}
C {devices/lab_pin.sym} 2130 2329 0 0 {name=l277 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2130 2389 0 0 {name=l278 sig_type=std_logic lab=VSS}
T {route to the DAC driver} 2070 2419 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2130 2599 0 0 {name=CW6
model=cparasitic
C=10f
spiceprefix=X
}
C {devices/lab_pin.sym} 2130 2569 0 0 {name=l279 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 2130 2629 0 0 {name=l280 sig_type=std_logic lab=VSS}
T {twin route to the DAC driver} 2070 2659 0 0 0.25 0.25 {}
T {WIRE LOADS (estimated, 2 fF local nets)} 20 4267 0 0 0.5 0.5 {}
L 4 0 4257 2350 4257 {dash=8}
L 4 2350 4257 2350 4780 {dash=8}
L 4 2350 4780 0 4780 {dash=8}
L 4 0 4780 0 4257 {dash=8}
C {sg13g2_pr/cap_cpara.sym} 90 4362 0 0 {name=CW_tail
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 90 4332 0 0 {name=l281 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 90 4392 0 0 {name=l282 sig_type=std_logic lab=VSS}
T {local net} 30 4422 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 350 4362 0 0 {name=CW_xp
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 350 4332 0 0 {name=l283 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 350 4392 0 0 {name=l284 sig_type=std_logic lab=VSS}
T {local net} 290 4422 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 610 4362 0 0 {name=CW_xn
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 610 4332 0 0 {name=l285 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 610 4392 0 0 {name=l286 sig_type=std_logic lab=VSS}
T {local net} 550 4422 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 870 4362 0 0 {name=CW_set
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 870 4332 0 0 {name=l287 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 870 4392 0 0 {name=l288 sig_type=std_logic lab=VSS}
T {local net} 810 4422 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1130 4362 0 0 {name=CW_sb
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 1130 4332 0 0 {name=l289 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1130 4392 0 0 {name=l290 sig_type=std_logic lab=VSS}
T {local net} 1070 4422 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1390 4362 0 0 {name=CW_rst
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 1390 4332 0 0 {name=l291 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1390 4392 0 0 {name=l292 sig_type=std_logic lab=VSS}
T {local net} 1330 4422 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1650 4362 0 0 {name=CW_rb
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 1650 4332 0 0 {name=l293 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 1650 4392 0 0 {name=l294 sig_type=std_logic lab=VSS}
T {local net} 1590 4422 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1910 4362 0 0 {name=CW_lq
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 1910 4332 0 0 {name=l295 sig_type=std_logic lab=lq}
C {devices/lab_pin.sym} 1910 4392 0 0 {name=l296 sig_type=std_logic lab=VSS}
T {local net} 1850 4422 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2170 4362 0 0 {name=CW_lqb
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 2170 4332 0 0 {name=l297 sig_type=std_logic lab=lqb}
C {devices/lab_pin.sym} 2170 4392 0 0 {name=l298 sig_type=std_logic lab=VSS}
T {local net} 2110 4422 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 90 4522 0 0 {name=CW_sa
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 90 4492 0 0 {name=l299 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 90 4552 0 0 {name=l300 sig_type=std_logic lab=VSS}
T {local net} 30 4582 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 350 4522 0 0 {name=CW_ra
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 350 4492 0 0 {name=l301 sig_type=std_logic lab=ra}
C {devices/lab_pin.sym} 350 4552 0 0 {name=l302 sig_type=std_logic lab=VSS}
T {local net} 290 4582 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 610 4522 0 0 {name=CW_m1
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 610 4492 0 0 {name=l303 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 610 4552 0 0 {name=l304 sig_type=std_logic lab=VSS}
T {local net} 550 4582 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 870 4522 0 0 {name=CW_m2
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 870 4492 0 0 {name=l305 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 870 4552 0 0 {name=l306 sig_type=std_logic lab=VSS}
T {local net} 810 4582 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1130 4522 0 0 {name=CW_mfp
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 1130 4492 0 0 {name=l307 sig_type=std_logic lab=mfp}
C {devices/lab_pin.sym} 1130 4552 0 0 {name=l308 sig_type=std_logic lab=VSS}
T {local net} 1070 4582 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1390 4522 0 0 {name=CW_mfn
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 1390 4492 0 0 {name=l309 sig_type=std_logic lab=mfn}
C {devices/lab_pin.sym} 1390 4552 0 0 {name=l310 sig_type=std_logic lab=VSS}
T {local net} 1330 4582 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1650 4522 0 0 {name=CW_s1
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 1650 4492 0 0 {name=l311 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1650 4552 0 0 {name=l312 sig_type=std_logic lab=VSS}
T {local net} 1590 4582 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1910 4522 0 0 {name=CW_s2
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 1910 4492 0 0 {name=l313 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1910 4552 0 0 {name=l314 sig_type=std_logic lab=VSS}
T {local net} 1850 4582 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2170 4522 0 0 {name=CW_sfp
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 2170 4492 0 0 {name=l315 sig_type=std_logic lab=sfp}
C {devices/lab_pin.sym} 2170 4552 0 0 {name=l316 sig_type=std_logic lab=VSS}
T {local net} 2110 4582 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 90 4682 0 0 {name=CW_sfn
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 90 4652 0 0 {name=l317 sig_type=std_logic lab=sfn}
C {devices/lab_pin.sym} 90 4712 0 0 {name=l318 sig_type=std_logic lab=VSS}
T {local net} 30 4742 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 350 4682 0 0 {name=CW_m1b
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 350 4652 0 0 {name=l319 sig_type=std_logic lab=m1b}
C {devices/lab_pin.sym} 350 4712 0 0 {name=l320 sig_type=std_logic lab=VSS}
T {local net} 290 4742 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 610 4682 0 0 {name=CW_m2b
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 610 4652 0 0 {name=l321 sig_type=std_logic lab=m2b}
C {devices/lab_pin.sym} 610 4712 0 0 {name=l322 sig_type=std_logic lab=VSS}
T {local net} 550 4742 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 870 4682 0 0 {name=CW_mfpb
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 870 4652 0 0 {name=l323 sig_type=std_logic lab=mfpb}
C {devices/lab_pin.sym} 870 4712 0 0 {name=l324 sig_type=std_logic lab=VSS}
T {local net} 810 4742 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1130 4682 0 0 {name=CW_mfnb
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 1130 4652 0 0 {name=l325 sig_type=std_logic lab=mfnb}
C {devices/lab_pin.sym} 1130 4712 0 0 {name=l326 sig_type=std_logic lab=VSS}
T {local net} 1070 4742 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1390 4682 0 0 {name=CW_s1b
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 1390 4652 0 0 {name=l327 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 1390 4712 0 0 {name=l328 sig_type=std_logic lab=VSS}
T {local net} 1330 4742 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1650 4682 0 0 {name=CW_s2b
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 1650 4652 0 0 {name=l329 sig_type=std_logic lab=s2b}
C {devices/lab_pin.sym} 1650 4712 0 0 {name=l330 sig_type=std_logic lab=VSS}
T {local net} 1590 4742 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1910 4682 0 0 {name=CW_sfpb
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 1910 4652 0 0 {name=l331 sig_type=std_logic lab=sfpb}
C {devices/lab_pin.sym} 1910 4712 0 0 {name=l332 sig_type=std_logic lab=VSS}
T {local net} 1850 4742 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2170 4682 0 0 {name=CW_sfnb
model=cparasitic
C=2f
spiceprefix=X
}
C {devices/lab_pin.sym} 2170 4652 0 0 {name=l333 sig_type=std_logic lab=sfnb}
C {devices/lab_pin.sym} 2170 4712 0 0 {name=l334 sig_type=std_logic lab=VSS}
T {local net} 2110 4742 0 0 0.25 0.25 {}
