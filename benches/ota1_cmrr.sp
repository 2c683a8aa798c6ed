Storvo first OTA CMRR and input offset

.param vdd=1.2
.param mode=1
.param dm=1
.param bank={4-3*mode}
.param side=70.2u
.param lrin={100k*1.006u/260}
.param lr2={200k*1.006u/260}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vmode mode 0 {mode*vdd}
ibias vdd ibias 10u
rbias vdd ibias 10meg
xbias vdd 0 ibias mode vbp1 vbp1s vbpo1 vbp2 vbp2s vbpo2 vcm bias
evcm ref 0 vcm 0 1

* STIMULUS
* dm = 1 drives the inputs differentially, dm = 0 in common mode.
vsp sp ref dc 0 ac {0.5*dm+1-dm}
vsn1 sn1 ref dc 0 ac {1-dm}
vsn2 sn sn1 dc 0 ac {0.5*dm} 180

* OTA WITH MODULATOR LOAD
* The DC feedback is differential only, so the inputs sit at VCM and their difference at the
* operating point is the input offset.
xrinp sp inp 0 rppd w=1u l={lrin}
xrinn sn inn 0 rppd w=1u l={lrin}
xrdacp inp ref 0 rppd w=1u l={lrin}
xrdacn inn ref 0 rppd w=1u l={lrin}
efbp fbp ref outn outp 0.5
efbn fbn ref outp outn 0.5
lfbp fbp inp 1e9
lfbn fbn inn 1e9
xdut vdd 0 inp inn outp outn vbp1 vbp1s vbpo1 mode ota1
xc1p outn ref cap_cmim w={side} l={side*bank}
xc1n outp ref cap_cmim w={side} l={side*bank}
xr2p outp ref 0 rppd w=1u l={lr2}
xr2n outn ref 0 rppd w=1u l={lr2}

* OPERATING POINT
* The outputs are seeded near VCM, where the feedback holds them. Unseeded, the operating point took
* dynamic gmin stepping, most of the bench's CPU with the extracted OTA.
.nodeset v(outp)={0.45*vdd} v(outn)={0.45*vdd}

.control
save v(outp) v(outn) v(inp) v(inn)
op
let offset_mv = 1000*(v(inp)-v(inn))
print offset_mv
ac lin 1 10k 10k
let add = mag((v(outp)-v(outn))/(v(inp)-v(inn)))
set differential = $curplot
alterparam dm=0
reset
ac lin 1 10k 10k
let acd = mag((v(outp)-v(outn))/((v(inp)+v(inn))/2))
let cmrr_db = db({$differential}.add/acd)
print cmrr_db
.endc
.end
