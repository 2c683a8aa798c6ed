# Storvo

Storvo is a second-order continuous-time delta-sigma modulator with a 1-bit quantizer, for a
microcontroller's audio and sensor ADC. It is built from IHP SG13G2 sg13_lv devices and runs from 1.08 V
to 1.32 V over -40 C to 85 C with no trim. Two active-RC integrators, each around the NMOS-inverter
two-stage OTA of Tanaka and Tanimoto ("Design of 1 V Operating Fully Differential OTA Using NMOS
Inverters", Section 3), form a CIFB loop that NRZ resistor DACs close. A StrongARM comparator samples on
the rising clock edge, and a flip-flop retimes its decision on the falling edge, so the DAC pulse is half
a cycle late. A resistor in series with the second integrating capacitor compensates that delay, and an
rppd T-network from the second integrator back to the first moves the NTF zeros into the band.

MODE selects the speed: 6.4 MHz for a 50 kHz band (fast, MODE = 1) or 1.6 MHz for 12.5 kHz (slow,
MODE = 0), both at an OSR of 64. Slow mode multiplies every integrating capacitor by four and keeps every
resistor, so the normalized loop is the same in both modes.

```
            Rin1          C1 bank              R2        Rz + C2 bank
  INP/INN --/\/\--+----||-------+      +------/\/\--+----/\/\--||----+
                  |             |      |            |               |
                  +--[ ota1 ]---+------+            +---[ ota2 ]----+--> cmp --> BS
                  |   first integrator              |  second integrator   |
          Rdac1 --+                         Rdac2 --+          T-network   |
                  ^   (from the second integrator) <-----------------------+
                  |                                 ^
             DP/DN <------------- dacdrv <----------+---------------- BS
      bias: IBIAS, MODE --> VBP1 VBPO1 VBP2 VBPO2 (OTA bias lines), VCM (pin)
```

## Results

Every figure below comes from the CI run recorded in runs/ci.md (`bash .ci/run` in a clean clone),
simulated on schematics: no block is drawn yet, and the model is not built. "Worst" is the worst value
over the four locked corners (and both modes where the row has them).

RESULTS_TABLE

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V |
| IBIAS | input | 10 uA into the pin from the bench |
| MODE | input | 1 fast, 0 slow, static while converting |
| CLK | input | 6.4 MHz or 1.6 MHz, 50 % duty |
| INP, INN | input | full scale plus and minus 0.6 V differential, centred on VCM |
| VREFP, VREFN | input | VCM + 0.3 V and VCM - 0.3 V |
| VCM | output | common-mode reference for the input driver and the reference buffer |
| BS | output | bitstream, high for +1, changes after the falling clock edge |

## Set-up and use

Two commands do everything on a fresh machine of this kind, from the project's root:

```
make dc      # the main job: the whole modulator at DC in fast mode, at tt_1p20_27
make check   # the tests: pytest, then signoff run on each configuration in signoff/
```

Both install the Python packages they need (requirements.txt) and netlist the xschem cells into build/.
CI runs `.ci/run`, which installs the system packages, calls `make check`, and prints signoff/pending.

The project needs `signoff`, the sign-off command installed on this machine, besides ngspice, xschem and
the IHP SG13G2 kit under $PDK_ROOT. signoff judges every row of the specification at every locked corner.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list, signoff/pending, which CI prints.

## Layout of the sources

| Path | Contents |
|---|---|
| xschem/ | leaf cells: ninv, bias, ota1, ota2, capbank, cmp, dacdrv (bias, ota1 and ota2 are typed out by xschem/typeout.py) |
| spice/ | hand-written levels above them: integ1, integ2, storvo |
| benches/ | ngspice decks, one per bench, and the shared testbench includes |
| storvo/ | Python: the dc command and the measurements it and the benches use |
| signoff/ | storvo.toml, the locked limits it includes, and the pending list |
| tests/ | pytest tests, their cases, and the planted fault patches |
| runs/ | recorded runs: timing, CMRR attempts, the CI record |
| doc/ | design review table and design notes |

## What we do not do yet

- The Python error and noise model is not built, so sndr_fast, sndr_slow and model_err stand pending, and
  scipy is not installed yet because nothing imports it.
- No block is drawn. The first OTA's layout, its extraction and its configuration of kind analog are
  later work, and so is the layout fault.
- The specification asks for a script of our own that measures LU.b and the wide-metal spacing rules on
  the layout. The plan had left this to signoff's DRC deck, which holds both rules. A second reading of the
  plan showed that a miss in the deck would then ship, so the script will come with the layout. It is on
  the pending list.
- Storvo has no logic, so it has no logic fault, no OpenROAD flow and no Icarus reset test. The sinc3
  decimator that the specification names as later work brings them.
- The corners are not closed: the crossing runs, the slow-mode corner run and the transistor sine runs
  wait for that work.
