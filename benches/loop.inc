* Integrator loop testbench: both integrators, bias, DAC held static, decided comparator load

* SUPPLY, BIAS AND MODE
vdd vdd 0 {vdd}
ibias vdd ibias 10u
ribias vdd ibias 20meg
vmode mode_src 0 {mode*vdd}
rmode mode_src mode 1k
xbias vdd 0 ibias mode vbp1 vbp1s vbpo1 vbp2 vbp2s vbpo2 vcm bias
cvcm vcm 0 1p

* REFERENCES AND INPUT AT VCM
bvrefp vrefp_src 0 v=v(vcm)+0.3
rvrefp vrefp_src vrefp 10
bvrefn vrefn_src 0 v=v(vcm)-0.3
rvrefn vrefn_src vrefn 10
bin in_src 0 v=v(vcm)
rinp in_src inp 100
rinn in_src inn 100

* DAC HELD HIGH
vdata data_src 0 {vdd}
rdata data_src data 1k
vdatab datab_src 0 0
rdatab datab_src datab 1k
xdac vrefp vrefn vdd 0 data datab dp dn bsdac dacdrv

* COMPARATOR LOAD
* Held decided, its heaviest load: the clock high and the input pair in triode on a grounded tail.
* ngspice's operating point lands on the latch's metastable point unless one side is tipped, so a
* pull-down sits on setb. It carries no current once the latch has decided.
vclk clk 0 {vdd}
rpick xcmp.setb 0 1k
xcmp vdd 0 out2p out2n clk bs bsb cmp

* DC-ONLY FEEDBACK
* Each summing node is held through 1 GH at VCM less half the output difference, which sets the
* operating point with no common-mode loop of its own. A plain inductor from output to summing node
* also closes a common-mode loop at DC, which latches the outputs high. out1cm and out2cm are printed
* to show where the operating point sits.
eref ref 0 vcm 0 1
efb1p fb1p ref out1n out1p 0.5
efb1n fb1n ref out1p out1n 0.5
lfb1p fb1p sum1p 1g
lfb1n fb1n sum1n 1g
efb2p fb2p ref out2n out2p 0.5
efb2n fb2n ref out2p out2n 0.5
lfb2p fb2p sum2p 1g
lfb2n fb2n sum2n 1g
