Storvo second OTA gain and common-mode loop

.param vdd=1.2
.param mode=1
.param bank={4-3*mode}
.param side=49.5u
.param lr2={100k*1.006u/260}
.param lrdac={278.3k*1.006u/260}
.param lrz={32.25k*1.006u/260}
.param larm={150k*1.006u/260}
.param lshunt={20k*1.006u/260}
.param lout={1meg*1.006u/260}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vmode mode 0 {mode*vdd}
ibias vdd ibias 10u
rbias vdd ibias 10meg
xbias vdd 0 ibias mode vbp1 vbp1s vbpo1 vbp2 vbp2s vbpo2 vcm bias
evcm ref 0 vcm 0 1

* DECIDED COMPARATOR
* The comparator loads the outputs hardest once it has decided, with its input pair in triode on a
* grounded tail (about 0.3 pF per side), so the clock is held high. ngspice's operating point lands
* on the latch's metastable point unless one side is tipped, so a pull-down sits on each setb. It
* carries no current once the latch has decided.
vclk clk 0 {vdd}
rpick xcmp.setb 0 1k
rpickc xcmpc.setb 0 1k

* OPEN-LOOP GAIN
* The DC feedback is differential only and holds the inputs at VCM, as the input resistors do in
* the modulator. C2, Rz and its lead capacitor Cz are returned to the reference, so the integrator loop stays open.
vsp sp ref dc 0 ac 0.5
vsn sn ref dc 0 ac 0.5 180
xr2p sp inp 0 rppd w=1u l={lr2}
xr2n sn inn 0 rppd w=1u l={lr2}
xrdacp inp ref 0 rppd w=1u l={lrdac}
xrdacn inn ref 0 rppd w=1u l={lrdac}
efbp fbp ref outn outp 0.5
efbn fbn ref outp outn 0.5
lfbp fbp inp 1e9
lfbn fbn inn 1e9
xdut vdd 0 inp inn outp outn vbp2 vbp2s vbpo2 mode ota2
xc2p outn zp cap_cmim w={side} l={side*bank}
xc2n outp zn cap_cmim w={side} l={side*bank}
xrzp zp ref 0 rppd w=1u l={lrz}
xrzn zn ref 0 rppd w=1u l={lrz}
xczp zp ref cap_cmim w=20u l=20u
xczn zn ref cap_cmim w=20u l=20u
xcmp vdd 0 outp outn clk q qb cmp
xarmp outp tp 0 rppd w=1u l={larm}
xarmn outn tn 0 rppd w=1u l={larm}
xshunt tp tn 0 rppd w=1u l={lshunt}
xoutp tp ref 0 rppd w=1u l={lout}
xoutn tn ref 0 rppd w=1u l={lout}

* COMMON-MODE LOOP
* The integrator is closed. The averaging node is driven through 1 F, which holds its DC and
* forces it at AC, and the return is read on a copy of the averaging network and sense inverter.
* Forcing the averaging node also loads the outputs through the averaging resistors. Against a
* true break at the sense gate, tried on an edited netlist of the first OTA, this reads the margin
* 2 to 4 degrees low.
xr2cp ref cinp 0 rppd w=1u l={lr2}
xr2cn ref cinn 0 rppd w=1u l={lr2}
xrdaccp cinp ref 0 rppd w=1u l={lrdac}
xrdaccn cinn ref 0 rppd w=1u l={lrdac}
efbcp fbcp ref coutn coutp 0.5
efbcn fbcn ref coutp coutn 0.5
lcfbp fbcp cinp 1e9
lcfbn fbcn cinn 1e9
xcm vdd 0 cinp cinn coutp coutn vbp2 vbp2s vbpo2 mode ota2
xc2cp coutn czp cap_cmim w={side} l={side*bank}
xc2cn coutp czn cap_cmim w={side} l={side*bank}
xrzcp czp cinp 0 rppd w=1u l={lrz}
xrzcn czn cinn 0 rppd w=1u l={lrz}
xczcp czp cinp cap_cmim w=20u l=20u
xczcn czn cinn cap_cmim w=20u l=20u
xcmpc vdd 0 coutp coutn clk cq cqb cmp
xarmcp coutp ctp 0 rppd w=1u l={larm}
xarmcn coutn ctn 0 rppd w=1u l={larm}
xshuntc ctp ctn 0 rppd w=1u l={lshunt}
xoutcp ctp ref 0 rppd w=1u l={lout}
xoutcn ctn ref 0 rppd w=1u l={lout}
vtest test 0 dc 0 ac 1
cinject test xcm.cms 1
xcopyp coutp ret 0 rhigh w=0.5u l=1000u
xcopyn coutn ret 0 rhigh w=0.5u l=1000u
* copy of ota2's own averaging capacitors
xcopycp coutp ret cap_cmim w=7u l=7u
xcopycn coutn ret cap_cmim w=7u l=7u
xsense vdd 0 mode ret rcmi vbp2 vbp2s ninvs w_n=0.385u l_n=4.5u w_p=1u l_p=4u
xdiode vdd 0 mode rcmi rcmi vbp2 vbp2s ninvs w_n=0.385u l_n=4.5u w_p=1u l_p=4u

* OPERATING POINT
* With SNDR attempt 3's VBP1 master, gmin and source stepping failed at ss_1p08_m40 in fast mode, and
* ngspice's transient fallback left the copy's common-mode loop dead (loop gain -68 dB). A guess near
* VCM on the four outputs lets gmin stepping finish.
.nodeset v(outp)=0.5 v(outn)=0.5 v(coutp)=0.5 v(coutn)=0.5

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
