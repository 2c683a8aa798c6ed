* capacitor bank admittance, slow mode against fast
.param vdd=1.2 mode=0 vcm=0.45

* SUPPLIES AND MODE
vdd vdd 0 {vdd}
vss vss 0 0
vmode mode_drive 0 {mode*vdd}
rmode mode_drive mode 1k

* BANK UNDER TEST, SWITCH SIDE AT THE VIRTUAL GROUND
vground a 0 {vcm}
vout out_drive 0 dc {vcm} ac 1
rout out_drive b 1k
xbank a b mode vdd vss capbank unit_w=70u unit_l=70u swn_w=40u swn_l=0.5u swp_w=40u swp_l=0.2u

* FAST-MODE REFERENCE COPY
vground_fast a_fast 0 {vcm}
rout_fast out_drive b_fast 1k
xfast a_fast b_fast vdd vdd vss capbank unit_w=70u unit_l=70u swn_w=40u swn_l=0.5u swp_w=40u swp_l=0.2u

.control
save i(vground) i(vground_fast) v(b) v(b_fast)
ac dec 20 1k 10meg

* series R and C of each bank from its admittance
* Figures are read at 400 kHz, a quarter of the slow clock, and cap_ratio_band at the 12.5 kHz band edge.
let w = 2*pi*frequency
let z_slow = v(b)/i(vground)
let z_fast = v(b_fast)/i(vground_fast)
let c_slow = -1/(w*imag(z_slow))
let c_fast = -1/(w*imag(z_fast))
let ratio = c_slow/c_fast
let tau = real(z_slow)*c_slow/625n
let c_pf = c_slow*1e12

meas ac cap_ratio find ratio at=400k
meas ac cap_ratio_band find ratio at=12.5k
meas ac tau_ratio find tau at=400k
meas ac c_slow_pf find c_pf at=400k
print cap_ratio cap_ratio_band tau_ratio c_slow_pf
.endc
.end
