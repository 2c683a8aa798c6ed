* Comparator and DAC driver fixture: supplies, references, clock, input network and DAC load. The
* deck sets vdd, vcm, tclk and tedge and drives inp_src and inn_src.

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vrefp_source vrefp_src 0 {vcm+0.3}
rrefp vrefp_src vrefp 50
vrefn_source vrefn_src 0 {vcm-0.3}
rrefn vrefn_src vrefn 50

* CLOCK
* The first rising edge comes half a period in, so the first phase is a reset.
vclk clk_src 0 pulse(0 {vdd} {tclk/2-tedge/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clk_src clk 1k

* INPUT NETWORK
* 2 kohm and 0.5 pF per side stand in for the second integrator's output
rinp inp_src inp 2k
rinn inn_src inn 2k
cinp inp 0 0.5p
cinn inn 0 0.5p

* COMPARATOR AND DAC DRIVER
xcmp vdd 0 inp inn clk q qb cmp
xdrv vrefp vrefn vdd 0 q qb dp dn bs dacdrv
cbs bs 0 10f

* DAC RESISTORS
* Each output feeds one 100 kohm and one 278 kohm rppd into virtual grounds held at VCM.
vmeter_p dp dp_load 0
vmeter_n dn dn_load 0
xrdac1p dp_load vg1p 0 rppd w=0.5u l=194.35u b=0 m=1
xrdac2p dp_load vg2p 0 rppd w=0.5u l=541.5u b=0 m=1
xrdac1n dn_load vg1n 0 rppd w=0.5u l=194.35u b=0 m=1
xrdac2n dn_load vg2n 0 rppd w=0.5u l=541.5u b=0 m=1
vvg1p vg1p 0 {vcm}
vvg2p vg2p 0 {vcm}
vvg1n vg1n 0 {vcm}
vvg2n vg2n 0 {vcm}
