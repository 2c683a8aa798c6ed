Storvo first OTA gain and common-mode loop

.param vdd=1.2
.param mode=1
.param bank={4-3*mode}
.param side=70.2u
.param lrin={100k*1.006u/260}
.param lr2={100k*1.006u/260}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vmode mode 0 {mode*vdd}
ibias vdd ibias 10u
rbias vdd ibias 10meg
xbias vdd 0 ibias mode vbp1 vbp1s vbpo1 vbp2 vbp2s vbpo2 vcm bias
evcm ref 0 vcm 0 1

* OPEN-LOOP GAIN
* The DC feedback is differential only and holds the inputs at VCM, as the input resistors do in
* the modulator. A plain inductor from output to input also closes a DC common-mode loop, which
* in slow mode left the outputs 0.14 V above VCM with the common-mode feedback at its limit.
* C1 is returned to the reference here, so the integrator loop stays open at the measured frequency.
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
xdut vdd 0 inp inn outp outn vbp1 vbp1s vbpo1 mode ota1
xc1p outn ref cap_cmim w={side} l={side*bank}
xc1n outp ref cap_cmim w={side} l={side*bank}
xr2p outp ref 0 rppd w=1u l={lr2}
xr2n outn ref 0 rppd w=1u l={lr2}

* COMMON-MODE LOOP
* The integrator is closed. The averaging node is driven through 1 F, which holds its DC and
* forces it at AC, and the return is read on a copy of the averaging network and sense inverter.
* Forcing the averaging node also loads the outputs through the averaging resistors. Against a
* true break at the sense gate, tried on an edited netlist of the first OTA, this reads the margin
* 2 to 4 degrees low.
xrincp ref cinp 0 rppd w=1u l={lrin}
xrincn ref cinn 0 rppd w=1u l={lrin}
xrdaccp cinp ref 0 rppd w=1u l={lrin}
xrdaccn cinn ref 0 rppd w=1u l={lrin}
efbcp fbcp ref coutn coutp 0.5
efbcn fbcn ref coutp coutn 0.5
lcfbp fbcp cinp 1e9
lcfbn fbcn cinn 1e9
xcm vdd 0 cinp cinn coutp coutn vbp1 vbp1s vbpo1 mode ota1
xc1cp coutn cinp cap_cmim w={side} l={side*bank}
xc1cn coutp cinn cap_cmim w={side} l={side*bank}
xr2cp coutp ref 0 rppd w=1u l={lr2}
xr2cn coutn ref 0 rppd w=1u l={lr2}
vtest test 0 dc 0 ac 1
cinject test xcm.cms 1
xcopyp coutp ret 0 rhigh w=0.5u l=1000u
xcopyn coutn ret 0 rhigh w=0.5u l=1000u
xcopycp coutp ret cap_cmim w=16u l=16u
xcopycn coutn ret cap_cmim w=16u l=16u
xsense vdd 0 mode ret rcmi vbp1 vbp1s ninvs w_n=0.5u l_n=6u w_p=1u l_p=4u
xdiode vdd 0 mode rcmi rcmi vbp1 vbp1s ninvs w_n=0.5u l_n=6u w_p=1u l_p=4u

* OPERATING POINT
* Every output that the feedback holds near VCM is seeded there. Unseeded, the operating point took
* dynamic gmin stepping, most of the bench's CPU with the extracted OTA. KLU is not used, because
* with the 1 F and 1 GH bench elements it lost the common-mode loop gain at ss_1p08_m40.
.nodeset v(outp)={0.45*vdd} v(outn)={0.45*vdd} v(coutp)={0.45*vdd} v(coutn)={0.45*vdd} v(ret)={0.45*vdd}

.control
save v(outp) v(outn) v(inp) v(inn) v(ret) v(xcm.cms)
ac dec 40 1 1g
let gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac gain_db find gain at=1
let loop = -v(ret)/v(xcm.cms)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac cm_fc when loop_db=0 fall=1
meas ac cm_phase find loop_deg at=cm_fc
let cm_pm_deg = 180+cm_phase-360*floor((cm_phase+360)/360)
print cm_pm_deg
.endc
.end
