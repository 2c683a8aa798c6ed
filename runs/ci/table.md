| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peak SNDR in 50 kHz, fast mode, OSR 64 (model, block parameters from this corner) | at least 70 | 69.775 | dB | ff_1p32_85 | 69.775 | 72.147 | missed on the schematic |
| Peak SNDR in 12.5 kHz, slow mode, OSR 64 (model, block parameters from this corner) | at least 70 | 68.739 | dB | ss_1p08_85 | 68.739 | 70.237 | missed on the schematic |
| Stretch: peak SNDR in 50 kHz, fast mode (model) | at least 76 | 69.775 | dB | ff_1p32_85 | 69.775 | 72.147 | missed on the schematic (stretch) |
| First OTA differential DC gain, both modes (extracted once drawn) | at least 46 | 51.149 | dB | ff_1p32_85 mode=0 | 51.149 | 65.151 | met on the schematic |
| Second OTA differential DC gain, both modes (schematic) | at least 46 | 47.98 | dB | ff_1p32_85 mode=0 | 47.98 | 64.359 | met on the schematic |
| First integrator loop phase margin, both modes | at least 50 | 58.248 | deg | ff_1p32_85 mode=1 | 58.248 | 72.062 | met on the schematic |
| Second integrator loop phase margin, both modes | at least 50 | 64.647 | deg | ff_1p32_85 mode=0 | 64.647 | 79.073 | met on the schematic |
| First OTA common-mode feedback loop phase margin, both modes | at least 45 | 47.366 | deg | ff_1p32_85 mode=0 | 47.366 | 70.747 | met on the schematic |
| Second OTA common-mode feedback loop phase margin, both modes | at least 45 | 48.07 | deg | ff_1p32_85 mode=0 | 48.07 | 81.266 | met on the schematic |
| First OTA CMRR at 10 kHz, worst of 20 fixed-seed mismatch samples, both modes | at least 50 | 26.751 | dB | tt_1p20_27 mode=0 sample 17 | 26.751 | 77.688 | missed on the schematic |
| Clock cycles from supply ramp end until both OTA output common modes settle within 10 mV (the 32 discarded start-up cycles) | at most 32 | 18 | cycles | ff_1p32_85 mode=1 | 2 | 18 | met on the schematic |
| Bitstream mean (+-1 scale) over 256 cycles after 32 discarded, DC input +0.25 FS, fast mode (transistors) | at least 0.22, at most 0.28 | 0.25 |  | tt_1p20_27 | 0.25 | 0.25 | met on the schematic |
| Largest model-minus-transistor difference of the bitstream mean over the same 256 cycles, at three DC inputs, fast mode | at most 0.02 | 0.007812 |  | tt_1p20_27 | 0 | 0.007812 | met on the schematic |
| Supply power excluding references and input source, fast mode, typical, 1.2 V (transistors) | at most 0.75 | 0.44522 | mW | tt_1p20_27 | 0.44522 | 0.44522 | met on the schematic |
| Bitstream mean over 256 cycles after 32 discarded, DC input +0.25 FS, slow mode (transistors) | at least 0.22, at most 0.28 | 0.25 |  | tt_1p20_27 | 0.25 | 0.25 | met on the schematic |
| Stretch: supply power in slow mode, typical, 1.2 V (transistors) | at most 0.2 | 0.2365 | mW | tt_1p20_27 | 0.2365 | 0.2365 | missed on the schematic (stretch) |
| VCM pin within its window, both modes (schematic) | at least 0.35, at most 0.6 | 0.55869 | V | ss_1p08_85 mode=1 | 0.48182 | 0.55869 | met on the schematic |
| Second integrator loop crossover over the clock frequency, both modes (schematic) | at least 3 | 3.0726 |  | ss_1p08_85 mode=0 | 3.0726 | 8.2906 | met on the schematic |
| Slow-mode C1 bank series time constant over Ts across the VCM window (schematic) | at most 0.02 | 0.0092458 |  | ss_1p08_m40 vcm=0.6 | 0.0015039 | 0.0092458 | met on the schematic |
| Slow over fast C1 bank capacitance at 400 kHz (schematic) | at least 3.96, at most 4.04 | 3.9997 |  | ss_1p08_m40 vcm=0.6 | 3.9997 | 4 | met on the schematic |
| Comparator decision on 1 mV from the opposite state, CLK pin to latch output, at the VCM extremes | at most 20 | 10.282 | ns | ss_1p08_m40 vcm=0.35 | 1.806 | 10.282 | met on the schematic |
| SR latch keeps each decision through the whole reset phase, both signs (1 = held) | at least 1 | 1 |  | tt_1p20_27 vcm=0.35 | 1 | 1 | met on the schematic |
| Q follows each decision after the falling edge and holds it through the next evaluation | at least 1 | 1 |  | tt_1p20_27 vcm=0.35 | 1 | 1 | met on the schematic |
| Retiming flip-flop hold margin, sampling edge to the next move of its data | at least 10 | 79.888 | ns | ff_1p32_85 vcm=0.6 | 79.888 | 88.291 | met on the schematic |
| Delay from the falling clock edge to the DAC step after a rising decision, less that after a falling one | at least -10, at most 10 | 1.8 | ps | ss_1p08_m40 vcm=0.6 | 0.2 | 1.8 | met on the schematic |
| Worst DAC driver on-resistance over 100 kohm, loaded by the DAC resistors | at most 0.01 | 0.0054349 |  | ss_1p08_m40 vcm=0.35 | 0.0015598 | 0.0054349 | met on the schematic |
| Comparator, latch, flip-flop, clock buffer and DAC driver supply current, fast mode, at the VCM extremes | at most 30 | 3.7866 | uA | ff_1p32_85 vcm=0.6 | 1.8644 | 3.7866 | met on the schematic |
| Least distance of any OTA output to either rail, cycles 33 to 288 at +0.6 FS, fast mode (transistors) | at least 0.15 | 0.26165 | V | ff_1p32_85 | 0.26165 | 0.35162 | met on the schematic |
| Comparator input offset with its DAC driver, each of 20 fixed-seed mismatch samples, fast clock | at least -15, at most 15 | 4.9998 | mV | tt_1p20_27 sample 10 | -3.0003 | 4.9998 | met on the schematic |
