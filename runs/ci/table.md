| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peak SNDR in 50 kHz, fast mode, OSR 64 (model, block parameters from this corner) | at least 70 | 70.984 | dB | ff_1p32_85 | 70.984 | 73.492 | met on the schematic |
| Peak SNDR in 12.5 kHz, slow mode, OSR 64 (model, block parameters from this corner) | at least 70 | 70.765 | dB | ss_1p08_85 | 70.765 | 72.561 | met on the schematic |
| Stretch: peak SNDR in 50 kHz, fast mode (model) | at least 76 | 70.984 | dB | ff_1p32_85 | 70.984 | 73.492 | missed on the schematic (stretch) |
| First OTA differential DC gain, both modes (extracted once drawn) | at least 46 | 54.576 | dB | ff_1p32_85 mode=0 | 54.576 | 68.491 | met on the schematic |
| Second OTA differential DC gain, both modes (schematic) | at least 46 | 47.983 | dB | ff_1p32_85 mode=0 | 47.983 | 64.359 | met on the schematic |
| First integrator loop phase margin, both modes | at least 50 | 61.618 | deg | ff_1p32_85 mode=1 | 61.618 | 72.559 | met on the schematic |
| Second integrator loop phase margin, both modes | at least 50 | 64.864 | deg | ff_1p32_85 mode=0 | 64.864 | 79.148 | met on the schematic |
| First OTA common-mode feedback loop phase margin, both modes | at least 45 | 57.819 | deg | ss_1p08_85 mode=0 | 57.819 | 78.698 | met on the schematic |
| Second OTA common-mode feedback loop phase margin, both modes | at least 45 | 36.7 | deg | ff_1p32_85 mode=0 | 36.7 | 80.113 | missed on the schematic |
| First OTA CMRR at 10 kHz, worst of 20 fixed-seed mismatch samples, both modes | at least 50 | 30.502 | dB | tt_1p20_27 mode=0 sample 12 | 30.502 | 67.269 | missed on the schematic |
| Clock cycles from supply ramp end until both OTA output common modes settle within 10 mV (the 32 discarded start-up cycles) | at most 32 | 17 | cycles | tt_1p20_27 mode=1 | 3 | 17 | met on the schematic |
| Bitstream mean (+-1 scale) over 256 cycles after 32 discarded, DC input +0.25 FS, fast mode (transistors) | at least 0.22, at most 0.28 | 0.25 |  | tt_1p20_27 | 0.25 | 0.25 | met on the schematic |
| Largest model-minus-transistor difference of the bitstream mean over the same 256 cycles, at three DC inputs, fast mode | at most 0.02 | 0.015625 |  | ff_1p32_85 | 0 | 0.015625 | met on the schematic |
| Supply power excluding references and input source, fast mode, typical, 1.2 V (transistors) | at most 0.75 | 0.67653 | mW | tt_1p20_27 | 0.67653 | 0.67653 | met on the schematic |
| Bitstream mean over 256 cycles after 32 discarded, DC input +0.25 FS, slow mode (transistors) | at least 0.22, at most 0.28 | 0.25 |  | tt_1p20_27 | 0.25 | 0.25 | met on the schematic |
| Stretch: supply power in slow mode, typical, 1.2 V (transistors) | at most 0.2 | 0.37105 | mW | tt_1p20_27 | 0.37105 | 0.37105 | missed on the schematic (stretch) |
| VCM pin within its window, both modes (schematic) | at least 0.35, at most 0.6 | 0.5587 | V | ss_1p08_85 mode=1 | 0.4819 | 0.5587 | met on the schematic |
| Second integrator loop crossover over the clock frequency, both modes (schematic) | at least 3 | 3.0634 |  | ss_1p08_85 mode=0 | 3.0634 | 8.3027 | met on the schematic |
| Slow-mode C1 bank series time constant over Ts across the VCM window (schematic) | at most 0.02 | 0.0092458 |  | ss_1p08_m40 vcm=0.6 | 0.0015039 | 0.0092458 | met on the schematic |
| Slow over fast C1 bank capacitance at 400 kHz (schematic) | at least 3.96, at most 4.04 | 3.9997 |  | ss_1p08_m40 vcm=0.6 | 3.9997 | 4 | met on the schematic |
| Comparator decision on 1 mV from the opposite state, CLK pin to latch output, at the VCM extremes | at most 20 | 12.341 | ns | ss_1p08_m40 vcm=0.35 | 2.0207 | 12.341 | met on the schematic |
| SR latch keeps each decision through the whole reset phase, both signs (1 = held) | at least 1 | 1 |  | tt_1p20_27 vcm=0.35 | 1 | 1 | met on the schematic |
| Q follows each decision after the falling edge and holds it through the next evaluation | at least 1 | 1 |  | tt_1p20_27 vcm=0.35 | 1 | 1 | met on the schematic |
| Retiming flip-flop hold margin, sampling edge to the next move of its data | at least 10 | 80.086 | ns | ff_1p32_85 vcm=0.6 | 80.086 | 90.305 | met on the schematic |
| Delay from the falling clock edge to the DAC step after a rising decision, less that after a falling one | at least -10, at most 10 | 0.6 | ps | ss_1p08_85 vcm=0.6 | 0.1 | 0.6 | met on the schematic |
| Worst DAC driver on-resistance over 100 kohm, loaded by the DAC resistors | at most 0.01 | 0.0054349 |  | ss_1p08_m40 vcm=0.35 | 0.0015598 | 0.0054349 | met on the schematic |
| Comparator, latch, flip-flop, clock buffer and DAC driver supply current, fast mode, at the VCM extremes | at most 30 | 4.061 | uA | ff_1p32_85 vcm=0.6 | 2.115 | 4.061 | met on the schematic |
| Least distance of any OTA output to either rail, cycles 33 to 288 at +0.6 FS, fast mode (transistors) | at least 0.15 | 0.26856 | V | ff_1p32_85 | 0.26856 | 0.36882 | met on the schematic |
| Comparator input offset with its DAC driver, each of 20 fixed-seed mismatch samples, fast clock | at least -15, at most 15 | 4.3703 | mV | tt_1p20_27 sample 10 | -2.1202 | 4.3703 | met on the schematic |
