Storvo first OTA alone, open-loop gain with bench bias

.param vdd=1.2
.param mode=1
.param bank={4-3*mode}
.param side=70.2u
.param lrin={100k*1.006u/260}
.param lr2={200k*1.006u/260}

* SUPPLY AND MODE
vdd vdd 0 {vdd}
vmode mode 0 {mode*vdd}
xmodep modeb mode vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmoden modeb mode 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1

* BIAS
* The bias tree's first-OTA legs as bench devices: PMOS masters fed from current sinks, the
* switched line with its transmission gate and pull-up, and a unit inverter as VCM replica.
ivbp vbp 0 5u
xmvbp vbp vbp vdd vdd sg13_lv_pmos w=8u l=16u ng=4
xmtn vbps mode vbp 0 sg13_lv_nmos w=1u l=0.13u ng=1
xmtp vbps modeb vbp vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmoff vbps mode vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
ivbpo vbpo 0 {2.5u+2.5u*mode}
xmvbpo vbpo vbpo vdd vdd sg13_lv_pmos w=4u l=2u ng=1
xvp vcm vbp vdd vdd sg13_lv_pmos w=2u l=16u ng=1
xvps vcm vbps vdd vdd sg13_lv_pmos w=6u l=16u ng=3
xvn vcm vcm 0 0 sg13_lv_nmos w=0.5u l=6u ng=1
xvns vds vcm 0 0 sg13_lv_nmos w=1.5u l=6u ng=3
xvsw vcm mode vds 0 sg13_lv_nmos w=1u l=0.13u ng=1
evcm ref 0 vcm 0 1

* OPEN-LOOP GAIN
* Loaded as in the first integrator: input and DAC resistors, the C1 bank returned to the
* reference so the loop stays open, and R2 into the next stage's virtual ground. The DC
* feedback is differential only and holds the inputs at VCM.
vsp sp ref dc 0 ac 0.5
vsn sn ref dc 0 ac 0.5 180
xrinp sp inp 0 rppd w=1u l={lrin}
xrinn sn inn 0 rppd w=1u l={lrin}
xrdacp inp ref 0 rppd w=1u l={lrin}
xrdacn inn ref 0 rppd w=1u l={lrin}
efbp fbp ref outn outp 0.5
efbn fbn ref outp outn 0.5
lfbp fbp inp 1e9
lfbn fbn inn 1e9
xdut vdd 0 inp inn outp outn vbp vbps vbpo mode ota1
xc1p outn ref cap_cmim w={side} l={side*bank}
xc1n outp ref cap_cmim w={side} l={side*bank}
xr2p outp ref 0 rppd w=1u l={lr2}
xr2n outn ref 0 rppd w=1u l={lr2}

.control
save v(outp) v(outn) v(inp) v(inn)
ac dec 40 1 1g
let gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac gain_db find gain at=1
.endc
.end
