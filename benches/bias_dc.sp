Storvo bias tree DC levels

.param vdd=1.2
.param mode=1

* SUPPLY AND MODE
vdd vdd 0 {vdd}
vmode mode 0 {mode*vdd}

* BIAS CURRENT
* The bench source is a 10 uA Norton source from VDD with 10 Mohm across it.
ibias vdd ibias 10u
rbias vdd ibias 10meg

xbias vdd 0 ibias mode vbp1 vbp1s vbpo1 vbp2 vbp2s vbpo2 vcm bias

* LOADS
* Each bias line carries the PMOS gates of its OTA, and VCM feeds the input driver and reference buffer.
xcl1 vbp1 0 cap_cmim w=18u l=18u
xcl2 vbpo1 0 cap_cmim w=26u l=26u
xcl3 vbp2 0 cap_cmim w=18u l=18u
xcl4 vbpo2 0 cap_cmim w=20u l=20u
xcvcm vcm 0 cap_cmim w=36u l=36u

.control
op
let vcm_v = v(vcm)
print vcm_v
.endc
.end
