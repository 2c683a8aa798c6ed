* The summing nodes (SUMP, SUMN) and the OTA inputs (GATEP, GATEN) are separate ports so that a bench
* can break the loop between them. The top level ties each pair together.

.subckt integ2 VDD VSS MODE VBP VBPS VBPO INP INN DP DN OUTP OUTN SUMP SUMN GATEP GATEN TP TN

* OTA
xota VDD VSS GATEP GATEN OUTP OUTN VBP VBPS VBPO MODE ota2

* INPUT RESISTORS
* R2 = 100 k (k21 = 0.43 with C2 = 3.68 pF)
xr2p INP SUMN VSS rppd w=0.5u l=196.8u b=0 m=1
xr2n INN SUMP VSS rppd w=0.5u l=196.8u b=0 m=1

* DAC RESISTORS
* Rdac2 = 295 k (k2d = 0.14)
xrdacp DP SUMN VSS rppd w=0.5u l=580.8u b=0 m=1
xrdacn DN SUMP VSS rppd w=0.5u l=580.8u b=0 m=1

* INTEGRATING CAPACITORS WITH RZ
* Rz = 32.25 k gives tz = 0.76, the direct path that compensates the half-cycle DAC delay
* C2 = 3.68 pF fast, 14.7 pF slow on 49.5 um units
* The impedance is half that of the first cut, so the pole of Rz with the OTA input capacitance sits
* above the loop crossover at three clock frequencies.
* Cz = 0.6 pF across each Rz is a lead: it puts a zero at 1/(2 pi Rz Cz), about 8 MHz, near the
* second loop's crossover, which returns the phase that the pole of Rz with the OTA input
* capacitance takes. Rz Cz = 19 ns delays the direct step by an eighth of the fast clock period, which
* the ideal loop of the model carries.
xrzp OUTP ZP VSS rppd w=0.5u l=63.35u b=0 m=1
xrzn OUTN ZN VSS rppd w=0.5u l=63.35u b=0 m=1
xczp OUTP ZP cap_cmim w=20u l=20u m=1
xczn OUTN ZN cap_cmim w=20u l=20u m=1
xc2p SUMN ZP MODE VDD VSS capbank unit_w=49.5u unit_l=49.5u swn_w=20u swp_w=20u
xc2n SUMP ZN MODE VDD VSS capbank unit_w=49.5u unit_l=49.5u swn_w=20u swp_w=20u

* RESONATOR
* Differential T-network, about 16 M per side into the first summing nodes; its noise is that of the 1 M arm.
xrtip OUTP MIDP VSS rppd w=0.5u l=295.1u b=0 m=1
xrtin OUTN MIDN VSS rppd w=0.5u l=295.1u b=0 m=1
xrshunt MIDP MIDN VSS rppd w=0.5u l=39.1u b=0 m=1
xrtop MIDP TP VSS rppd w=0.5u l=1968.9u b=0 m=1
xrton MIDN TN VSS rppd w=0.5u l=1968.9u b=0 m=1

* WIRE LOADS
* Estimated at 0.1 fF/um of Metal2 over 200 um per summing node and 300 um per output.
xwsump SUMP VSS cparasitic c=20f
xwsumn SUMN VSS cparasitic c=20f
xwoutp OUTP VSS cparasitic c=30f
xwoutn OUTN VSS cparasitic c=30f

.ends integ2
