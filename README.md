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

The figures below are from the CI run of commit c7d12b9 (`.ci/run` on a clean clone with an empty HOME, 8 cores, 17.3 minutes). Each is the worst over the corners (tt, ss_cold, ss_hot, ff_cold) and mismatch seeds that the row names. The OTA core is drawn, and every transistor row simulates its extracted netlist (capacitance only); the bias, CMFB, trim DAC, comparator and calibration switches are simulated from their schematics with estimated wire loads. signoff labels such rows "on the schematic", because not every block has a layout; the last column says "extracted core" for them. The model rows run the Verilog-A model with parameters read from block runs of the same netlists at the same corner, and the logic rows run the RTL, in ngspice through d_cosim with Verilator, in Icarus, or through the stock OpenROAD flow.

| Row | Limit | Worst | Where | Status, from |
|---|---|---|---|---|
| settle_0p1, 0.5 V step to 0.1 % | at most 250 ns | 122 ns | ss_hot | met, extracted core |
| gain_dc, open-loop differential gain | at least 74 dB | 90.04 dB | ss_cold | met, extracted core |
| pm_diff, phase margin at f = 0.6 | at least 55 deg | 77.67 deg | ss_hot | met, extracted core |
| pm_cmfb, CMFB loop phase margin | at least 45 deg | 62.2 deg | ss_hot | met, extracted core |
| settle_0p01 (stretch), typical corner | at most 350 ns | 131.2 ns | tt | met (stretch), extracted core |
| noise_1mhz (stretch), estimate from .noise | at most 30 nV/rtHz | 40.62 nV/rtHz | ss_hot | missed (stretch), extracted core |
| startup, ramp or forced rails to settled | at most 5 us | 3.531 us | ss_cold | met, extracted core |
| cal_time, enable to done | at most 50 us | 36.01 us | ss_cold | met, extracted core |
| cal_residual, 10 seeds at each corner | within +/-1 mV | 0.7074 mV | ss_cold sample 4 | met, extracted core |
| vos_untrimmed_sigma (stretch), 30 seeds | reported | 3.51 mV | tt, sigma of 30 samples | measured (stretch), extracted core |
| power, typical corner, reference counted | at most 450 uW | 355.1 uW | tt | met, extracted core |
| function_tt, coefficient error | within +/-0.2 % | -0.0946 % | tt | met, extracted core |
| function, coefficient error | within +/-0.2 % | -0.1373 % | ss_hot | met, extracted core |
| model_settle, model against extracted OTA | within +/-15 % | -11.81 % | ff_cold | met, model and extracted core |
| model_cal_500 (stretch), 500 draws | at most 1 mV | 0.6424 mV | tt | met (stretch), model |
| sar_bench, failures of 18 cases | at most 0 | 0 | tt | met, RTL around the model |
| sar_reset, unknown outputs after reset | at most 0 | 0 | tt | met, RTL, Icarus |
| sar_route, DRC, antenna and open nets | at most 0 | 0 | tt | met, routed SAR |
| sar_setup, worst setup slack | at least 0 ns | 0.0869 ns | tt | met, routed SAR |
| sar_hold, worst hold slack | at least 0 ns | 0.1941 ns | tt | met, routed SAR |
| core_area (stretch) | reported | 15,521 um2 | the bounding box of ota_core | measured (stretch), layout |

The project's own rows of the same run hold the rest of the design's intent. The table gives them.

| Row | Limit | Worst | Where | Status, from |
|---|---|---|---|---|
| cm_sign_mismatch, CMFB loop sign, 10 seeds | at least 1 | 1 | tt sample 1 | met, extracted core |
| cm_gain_mismatch, CMFB loop gain, 10 seeds | at least 40 dB | 69.44 dB | tt sample 1 | met, extracted core |
| local_loop_damping, least-damped pole, main loop broken | at least 0.5 | 0.8552 | ff_cold | met, extracted core |
| closed_loop_damping, least-damped closed-loop pole | at least 0.5 | 0.8314 | ff_cold | met, extracted core |
| settle_input_cm, input common-mode change in the cycle before the step | within +/-5 mV | 0.4069 mV | ss_hot | met, extracted core |
| system_input_cm, input common mode at the first sample after calibration | within +/-10 mV | -6.032 mV | ss_hot | met, extracted core |
| trim_half_span, trim span each side of mid-scale | at least 15.4 mV | 16.9 mV | ss_cold | met, extracted core |
| cal_residual_4sigma, residual with 15.4 mV (tt) injected | within +/-1 mV | 0.4135 mV | ss_hot inject=48 | met, extracted core |
| cal_zero_current, supply current during zero against quiescent | within +/-10 % | -1.02 % | tt inject=-48 | met, extracted core |

The verdict of that run is `SIGNOFF PASS`, and the CI runs of commits a26c79c and 2e0559b (the last change to code, a restructuring of two readers) gave every figure again to the last digit. The stretch row noise_1mhz is missed and gates nothing; it stands on the pending list with the attempts that the design notes record. The drawn core has its own configuration, `signoff/ota_core.toml`, whose run in the same CI ends `SIGNOFF PASS`: Magic and KLayout find no DRC error, netgen matches 74 devices and 16 ports, and its own row is met at tt, ss_cold and ff_cold (doc/layout.rst). Each block's shortest bench was also run at the crossings of the ranges (doc/crossings.rst), and the calibration at offsets around code boundaries (doc/calibration_cases.rst, run on commit 9cbcbce, before the CMFB reference and SAR changes of this round; not run again). The datasheet (doc/datasheet.rst) gives every row at the four corners, the model's parameters and its curves. Rows not yet met stand in `signoff/pending` with their reasons.

## 2 Use

Two commands cover the work. The first runs the main job, the whole circuit in the system testbench at the typical corner (wake-up, calibration with 1 V held at the input, then integration at 250 ns phases). The second runs the unit tests and the whole sign-off, as CI does.

```
make system
make check
```

Four longer runs are make targets whose results are committed: `make crossings` (doc/crossings.rst, about 12 minutes), `make cal-cases` (doc/calibration_cases.rst, about an hour), `make plots` (the datasheet's curves, about 8 minutes) and `make layout-png` (the picture of the layout). `make sar-flow` and `make sar-reset` run the SAR's flow and reset test alone.

The project needs these tools of the chip machine image: ngspice 45 with XSPICE and d_cosim, OpenVAF, Verilator, Icarus Verilog, Yosys, OpenROAD with the stock flow scripts under `$FLOW_HOME`, Magic, netgen, KLayout, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command. Python packages, gdstk and matplotlib among them, are in `requirements.txt`; `.ci/run` installs them. `make check` signs off both configurations, `signoff/luzora.toml` and `signoff/ota_core.toml`. The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failure stands on the pending list.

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
| clk | input | 200 kHz | calibration clock, and the comparator strobe while zero_en is high |
| trim0 to trim5, cal, zero_en | input | logic, from the SAR | DAC code, input shorts, permission for the output and N2 shorts |
| cmp, sar_clk | output | logic, to the SAR | comparator decision, and the SAR clock: during calibration it rises once the decision is resolved, otherwise it follows clk |
| rst_n (SAR) | input | active low | asynchronous reset, held low until the supply is good |
| cal_en (SAR) | input | rising edge, asynchronous | starts a calibration; must stay high for at least 10 us (two clk periods) |
| cal_busy, cal_done (SAR) | output | logic | the modulator holds its sampling switches open while cal_busy is high |

The trim code survives cal_en falling, and only rst_n returns it to mid-scale. A rising edge of cal_en while a calibration runs is ignored, and only the SAR's step register reads cal_en, so an edge that lands on sar_clk delays the start by one period at most.

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| netlist/ | one hand-written subcircuit a block, and the top `luzora.spice`; `trim_dac.spice` is typed out by `design/trim_dac_gen.py` |
| rtl/ | the SAR and its d_cosim wrapper |
| model/ | the Verilog-A model of the amplifier |
| flow/ | the stock OpenROAD flow's settings and constraints of the SAR |
| design/ | gm/ID tables, sizing, the compensation solver, the model's block runs, the SAR bench and flow scripts, the waveform readers and the report writers |
| layout/ | the gdstk script of the OTA core and its picture script |
| bench/ | one ngspice deck a sign-off figure, `bench/blocks/` for the block benches, `bench/logic/` for the SAR's reset test |
| signoff/ | the two configurations, the copy of the locked limits, and the pending list |
| mk/ | make fragments, and the configuration of the crossing corners |
| doc/ | datasheet, design review, design notes, layout, crossings, calibration cases and run times |
| tests/ | unit tests; inputs written here are in `tests/cases/`, planted faults in `tests/faults/` |
