.include integ1.spice
.include integ2.spice

.subckt storvo VDD VSS IBIAS MODE CLK INP INN VREFP VREFN VCM BS

* BIAS
xbias VDD VSS IBIAS MODE VBP1 VBP1S VBPO1 VBP2 VBP2S VBPO2 VCM bias

* INTEGRATORS
* The second integrator's resonator arms (T1P, T1N) return into the first summing nodes.
xint1 VDD VSS MODE VBP1 VBP1S VBPO1 INP INN DP DN OUT1P OUT1N SUM1P SUM1N SUM1P SUM1N integ1
xint2 VDD VSS MODE VBP2 VBP2S VBPO2 OUT1P OUT1N DP DN OUT2P OUT2N SUM2P SUM2N SUM2P SUM2N SUM1P SUM1N integ2

* QUANTIZER AND DAC
* The comparator's two flip-flops drive the DAC driver's two identical chains; BS is buffered off
* the DP chain, so the pin's load does not skew the DAC's steps.
xcmp VDD VSS OUT2P OUT2N CLK Q QB cmp
xdac VREFP VREFN VDD VSS Q QB DP DN BS dacdrv

.ends storvo
