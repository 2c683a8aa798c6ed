* Loop gain of the second integrator, broken between its summing nodes and its OTA inputs

.include ../spice/integ1.spice
.include ../spice/integ2.spice
.param mode=1
.include loop.inc

* INTEGRATORS
xint1 vdd 0 mode vbp1 vbp1s vbpo1 inp inn dp dn out1p out1n sum1p sum1n sum1p sum1n integ1
xint2 vdd 0 mode vbp2 vbp2s vbpo2 out1p out1n dp dn out2p out2n sum2p sum2n gate2p gate2n sum1p sum1n integ2

* CLOCK FREQUENCY
vfclk fclk 0 {1.6e6+4.8e6*mode}
rfclk fclk 0 1meg

* TIAN INJECTION
* A differential series voltage and a differential shunt current at the break, one per run.
vinjp gate2p sum2p dc 0 ac 1
vinjn gate2n sum2n dc 0 ac 1 180
iinjp 0 gate2p dc 0 ac 0
iinjn 0 gate2n dc 0 ac 0 180

.control
op
let out1cm = (v(out1p) + v(out1n))/2
let out2cm = (v(out2p) + v(out2n))/2
print out1cm out2cm
let fclk_hz = v(fclk)
ac dec 40 10k 1g
let tv = -v(sum2p)/v(gate2p)
alter @vinjp[acmag]=0
alter @vinjn[acmag]=0
alter @iinjp[acmag]=1
alter @iinjn[acmag]=1
ac dec 40 10k 1g
let ix = i(vinjp)
let ti = ix/(1 - ix)
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac ugf_hz when loop_db=0 fall=last
meas ac phase_deg find loop_phase at=ugf_hz
let pm_deg = 180 + phase_deg
print pm_deg
let crossover_ratio = ugf_hz/op1.fclk_hz
print crossover_ratio
.endc
