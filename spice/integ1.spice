* The summing nodes (SUMP, SUMN) and the OTA inputs (GATEP, GATEN) are separate ports so that a bench
* can break the loop between them. The top level ties each pair together.

.subckt integ1 VDD VSS MODE VBP VBPS VBPO INP INN DP DN OUTP OUTN SUMP SUMN GATEP GATEN

* OTA
xota VDD VSS GATEP GATEN OUTP OUTN VBP VBPS VBPO MODE ota1

* INPUT RESISTORS
* Rin1 = 100 k (k1 = 0.21 with C1 = 7.4 pF), l from 508 ohm/um at w = 0.5 um
xrinp INP SUMN VSS rppd w=0.5u l=196.65u b=0 m=1
xrinn INN SUMP VSS rppd w=0.5u l=196.65u b=0 m=1

* DAC RESISTORS
* Rdac1 = Rin1 sets the full scale to VREFP - VREFN; DN into SUMN subtracts the feedback
xrdacp DN SUMN VSS rppd w=0.5u l=196.65u b=0 m=1
xrdacn DP SUMP VSS rppd w=0.5u l=196.65u b=0 m=1

* INTEGRATING CAPACITORS
* C1 = 7.35 pF fast, 29.4 pF slow (the bank defaults)
xc1p SUMN OUTP MODE VDD VSS capbank
xc1n SUMP OUTN MODE VDD VSS capbank

* WIRE LOADS
* Estimated at 0.1 fF/um of Metal2 over 200 um per summing node and 300 um per output.
xwsump SUMP VSS cparasitic c=20f
xwsumn SUMN VSS cparasitic c=20f
xwoutp OUTP VSS cparasitic c=30f
xwoutn OUTN VSS cparasitic c=30f

.ends integ1
