v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname unit_w=@unit_w unit_l=@unit_l swn_w=@swn_w swn_l=@swn_l swp_w=@swp_w swp_l=@swp_l"
template="name=x1 unit_w=70u unit_l=70u swn_w=40u swn_l=0.5u swp_w=40u swp_l=0.2u"
}
V {}
S {}
E {}
B 5 -42.5 -2.5 -37.5 2.5 {name=A dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=B dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=MODE dir=inout}
B 5 -22.5 -42.5 -17.5 -37.5 {name=VDD dir=inout}
B 5 17.5 -42.5 22.5 -37.5 {name=VSS dir=inout}
L 4 -40 0 -5 0 {}
L 4 5 0 40 0 {}
L 4 -5 -20 -5 20 {}
L 4 5 -20 5 20 {}
L 4 0 20 0 40 {}
L 4 -20 -40 -20 -25 {}
L 4 20 -40 20 -25 {}
B 4 -30 -25 30 25 {}
T {@symname} -25 28 0 0 0.2 0.2 {}
T {@name} -25 -22 0 0 0.2 0.2 {}
T {A} -36 -14 0 0 0.15 0.15 {}
T {B} 30 -14 0 0 0.15 0.15 {}
T {MODE} 4 26 0 0 0.15 0.15 {}
