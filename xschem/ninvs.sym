v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname w_n=@w_n l_n=@l_n w_p=@w_p l_p=@l_p"
template="name=x1 w_n=0.5u l_n=6u w_p=1u l_p=4u"
}
V {}
S {}
E {}
L 4 -20 -20 20 0 {}
L 4 -20 20 20 0 {}
L 4 -20 -20 -20 20 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
B 5 17.5 37.5 22.5 42.5 {name=MODE dir=inout}
B 5 -42.5 -2.5 -37.5 2.5 {name=IN dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=OUT dir=inout}
B 5 -22.5 -42.5 -17.5 -37.5 {name=VBP dir=inout}
B 5 17.5 -42.5 22.5 -37.5 {name=VBPS dir=inout}
L 4 0 -40 0 -10 {}
L 4 0 10 0 40 {}
L 4 20 10 20 40 {}
L 4 -40 0 -20 0 {}
L 4 20 0 40 0 {}
L 4 -20 -40 -20 -20 {}
L 4 20 -40 20 -10 {}
T {@symname} -15 -5 0 0 0.2 0.2 {}
T {@name} 25 -35 0 0 0.2 0.2 {}
