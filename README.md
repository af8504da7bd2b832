# Luzora

Luzora is a self-calibrating, fully differential two-stage OTA on SKY130. It is the integrator amplifier of the housekeeping delta-sigma ADC of a power-management chip, and settles a 0.5 V step to 0.1 % inside a 250 ns phase on under 450 uW, from 1.62 to 1.98 V and -40 to 105 C.

The first stage is a PMOS-input folded cascode and the second a class-AB stage with active current mirrors. Hybrid cascode compensation returns each output through Ca to the folding node N1 and through Cs to the PMOS cascode's source N3. A switched-capacitor CMFB adds its current at N3, a high-swing cascode network biases everything from a 10 uA bench current, and at wake-up a SystemVerilog SAR trims the input offset with a 6-bit current DAC and a StrongARM comparator.

```
  integrator: 1 pF sampling, 2 pF integrating (two units), 1 pF load per side
         |                                          |
 inp ----+--[calsw]--+------------------------------+---------------------- outp
 inn ----+  shorts to|  ota_core                    |  Ca -> N1, Cs -> N3     outn
            vicm     |  folded cascode -> N2 (C2) -> class-AB push-pull --+--
                     +---^------------^----------------^-------------------+   |
                         | n1a/n1b    | into n3a/n3b   | vbp vbpc vbn vbnc      |
                    [trim_dac]     [cmfb] <- vocm   [bias] <- ibias (10 uA)     |
                         ^            ^ phi1, phi2                              |
                         | trim[5:0]                                            |
                    [rtl/sar.sv] <-- cmp, sar_clk -- [comparator] <-- clk ------+
                       \--> cal (input shorts), zero_en, cal_busy, cal_done
                       rst_n, cal_en
```

## 1 Results

The figures below are from the CI run (`.ci/run` on a clean clone) of commit 7dcca89, the last commit that changed a circuit, bench or configuration. Each is the worst over the corners (tt, ss_cold, ss_hot, ff_cold) and mismatch seeds that the row names. Every figure is from the schematic with estimated wire loads; the core is not drawn yet, so no figure is from an extracted layout, although the specification asks for that on the settling and gain rows.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| settle_0p1, 0.5 V step to 0.1 % | at most 250 ns | 187.1 ns | ss_hot | met, schematic |
| gain_dc, open-loop differential gain | at least 74 dB | 83.1 dB | ss_cold | met, schematic |
| pm_diff, phase margin at f = 0.6 | at least 55 deg | 75.3 deg | ss_hot | met, schematic |
| pm_cmfb, CMFB loop phase margin | at least 45 deg | 60.9 deg | ss_hot | met, schematic |
| startup, ramp or forced rails to settled | at most 5 us | 4.04 us | ff_cold | met, schematic |
| cal_time, enable to done | at most 50 us | 36.0 us | ss_cold | met, schematic |
| cal_residual, 10 seeds at each corner | within +/-1 mV | 0.37 mV | ss_hot, seed 5 | met, schematic |
| power, typical corner | at most 450 uW | 356 uW | tt | met, schematic |
| function_tt, coefficient error | within +/-0.2 % | -0.062 % | tt | met, schematic |
| function, coefficient error | within +/-0.2 % | -0.107 % | ss_cold | met, schematic |
| settle_0p01 (stretch), typical corner | at most 350 ns | 122.7 ns | tt | met, schematic |
| noise_1mhz (stretch), estimate from .noise | at most 30 nV/rtHz | 40.4 nV/rtHz | ss_hot | missed, schematic |
| vos_untrimmed_sigma (stretch), 30 seeds | reported | 3.85 mV | tt | measured, schematic |
| model_settle, model_cal_500, sar_bench, sar_reset, sar_route, sar_setup, sar_hold | | not built | | pending |
| core_area (stretch) | reported | not drawn | | pending |

Two rows of the project's own configuration hold the class-AB stage's common-mode action under mismatch: the CMFB loop's low-frequency return ratio is negative feedback (sign +1) in all 10 seeds, with 64.6 to 67.1 dB of loop gain. The verdict of that run is `SIGNOFF OPEN`, because the rows not built stand on the pending list.

Rows not yet met or not yet built stand in `signoff/pending` with their reasons.

## 2 Use

Two commands cover the work. The first runs the main job, the whole circuit in the system testbench at the typical corner (wake-up, calibration with 1 V held at the input, then integration at 250 ns phases). The second runs the unit tests and the whole sign-off, as CI does.

```
make system
make check
```

The project needs these tools of the chip machine image: ngspice 45 with XSPICE and d_cosim, Verilator, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command. Python packages are in `requirements.txt`; `.ci/run` installs them. The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failure stands on the pending list.

## 3 Ports

The macro `luzora` (netlist/luzora.spice) and the SAR (rtl/sar.sv) meet the modulator through the ports in the table.

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | one supply |
| ibias | input | 10 uA into the pin | bias reference |
| vocm | input | vdd/2 | output common-mode reference |
| vicm | input | 0.15 V | input common mode |
| inp, inn | input | vicm | OTA inputs |
| outp, outn | output | vocm +/- 0.25 V a side | integrator outputs |
| phi1, phi2 | input | rail to rail, non-overlapping, 1.9 MHz at most | modulator clock and CMFB refresh, also during calibration |
| clk | input | 200 kHz | calibration clock and comparator strobe |
| trim0 to trim5, cal, zero_en | input | logic, from the SAR | DAC code, input shorts, permission for the output and N2 shorts |
| cmp, sar_clk | output | logic, to the SAR | comparator decision, and the SAR clock that rises once it is resolved |
| rst_n (SAR) | input | active low | asynchronous reset, held low until the supply is good |
| cal_en (SAR) | input | rising edge | starts a calibration; must stay high for at least 10 us (two clk periods) |
| cal_busy, cal_done (SAR) | output | logic | the modulator holds its sampling switches open while cal_busy is high |

The trim code survives cal_en falling, and only rst_n returns it to mid-scale. A rising edge of cal_en while a calibration runs is ignored.

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| netlist/ | one hand-written subcircuit a block, and the top `luzora.spice`; `trim_dac.spice` is typed out by `design/trim_dac_gen.py` |
| rtl/ | the SAR and its d_cosim wrapper |
| design/ | gm/ID tables, sizing, the compensation solver and the waveform readers |
| bench/ | one ngspice deck a sign-off figure, and `bench/blocks/` for the block benches |
| signoff/ | the configuration, the copy of the locked limits, and the pending list |
| doc/ | design review, design notes and run times |
| tests/ | unit tests; inputs written here are in `tests/cases/` |
