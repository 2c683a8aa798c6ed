* Input offset of the second OTA, loaded as in its integrator

.include ../spice/integ1.spice
.include ../spice/integ2.spice
.param mode=1
.include loop.inc

* INTEGRATORS
* The DC-only feedback of the loop testbench holds the output difference near zero, so the
* difference of the summing nodes at the operating point is the input offset.
xint1 vdd 0 mode vbp1 vbp1s vbpo1 inp inn dp dn out1p out1n sum1p sum1n sum1p sum1n integ1
xint2 vdd 0 mode vbp2 vbp2s vbpo2 out1p out1n dp dn out2p out2n sum2p sum2n sum2p sum2n sum1p sum1n integ2

.control
save v(sum2p) v(sum2n)
op
let offset_mv = 1000*(v(sum2p) - v(sum2n))
print offset_mv
.endc
.end
