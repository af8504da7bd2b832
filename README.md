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

The figures below are from the CI run of commit 7168ad7 (`.ci/run` on a clean clone with an empty HOME, 8 cores, 53.1 minutes). Later commits change only documents and `design/trim_dac_gen.py`, whose netlist is unchanged. Each figure is the worst over the corners (tt, ss_cold, ss_hot, ff_cold) and mismatch seeds that the row names. The OTA core is drawn, and every transistor row simulates its extracted netlist (capacitance only) with the drawn SA and SB of every finger; the bias, CMFB, trim DAC, comparator and calibration switches are simulated from their schematics with estimated wire loads. signoff labels such rows "on the schematic", because not every block has a layout; the last column says "extracted core" for them. The model rows run the Verilog-A model with parameters read from block runs of the same netlists at the same corner, and the logic rows run the RTL, in ngspice through d_cosim with Verilator, in Icarus, or through the stock OpenROAD flow.

| Row | Limit | Worst | Where | Status, from |
|---|---|---|---|---|
| settle_0p1, 0.5 V step to 0.1 % | at most 250 ns | 139.5 ns | ss_hot | met, extracted core |
| gain_dc, open-loop differential gain | at least 74 dB | 99.28 dB | ss_cold | met, extracted core |
| pm_diff, phase margin at f = 0.6 | at least 55 deg | 75.81 deg | ss_hot | met, extracted core |
| pm_cmfb, CMFB loop phase margin | at least 45 deg | 56.67 deg | ff_cold | met, extracted core |
| settle_0p01 (stretch), typical corner | at most 350 ns | 133.4 ns | tt | met (stretch), extracted core |
| noise_1mhz (stretch), estimate from .noise | at most 30 nV/rtHz | 27.87 nV/rtHz | ss_hot | met (stretch), extracted core |
| startup, ramp or forced rails to settled | at most 5 us | 3.452 us | ss_cold | met, extracted core |
| cal_time, enable to done | at most 50 us | 36.01 us | ss_cold | met, extracted core |
| cal_residual, 10 seeds at each corner | within +/-1 mV | -0.4872 mV | ss_cold sample 7 | met, extracted core |
| vos_untrimmed_sigma (stretch), 30 seeds | reported | 2.21 mV | tt, sigma of 30 samples | measured (stretch), extracted core |
| power, typical corner, reference counted | at most 450 uW | 388.6 uW | tt | met, extracted core |
| function_tt, coefficient error | within +/-0.2 % | -0.0986 % | tt | met, extracted core |
| function, coefficient error | within +/-0.2 % | -0.1377 % | ss_cold | met, extracted core |
| model_settle, model against extracted OTA | within +/-15 % | +23.12 % | ss_cold | missed, pending; model and extracted core |
| model_cal_500 (stretch), 500 draws | at most 1 mV | 0.7005 mV | tt | met (stretch), model |
| sar_bench, failures of 18 cases | at most 0 | 0 | tt | met, RTL around the model |
| sar_reset, unknown outputs after reset | at most 0 | 0 | tt | met, RTL, Icarus |
| sar_route, DRC, antenna and open nets | at most 0 | 0 | tt | met, routed SAR |
| sar_setup, worst setup slack | at least 0 ns | 0.0869 ns | tt | met, routed SAR |
| sar_hold, worst hold slack | at least 0 ns | 0.1941 ns | tt | met, routed SAR |
| core_area (stretch) | reported | 12,875 um2 | the bounding box of ota_core | measured (stretch), layout |

The project's own rows of the same run hold the rest of the design's intent. The table gives them.

| Row | Limit | Worst | Where | Status, from |
|---|---|---|---|---|
| cm_sign_mismatch, CMFB loop sign, 10 seeds | at least 1 | 1 | tt sample 1 | met, extracted core |
| cm_gain_mismatch, CMFB loop gain, 10 seeds | at least 40 dB | 67.21 dB | tt sample 8 | met, extracted core |
| local_loop_damping, least-damped pole, main loop broken | at least 0.5 | 0.772 | ff_cold | met, extracted core |
| closed_loop_damping, least-damped closed-loop pole, transfer phase | at least 0.5 | 0.6627 | ff_cold | met, extracted core |
| pm_phi2, phase margin of the transfer-phase loop | at least 55 deg | 68.65 deg | ss_hot | met, extracted core |
| pm_phi1, phase margin of the hold-phase loop | at least 55 deg | 58.61 deg | ss_hot | met, extracted core |
| hold_loop_damping, least-damped closed-loop pole, hold phase | at least 0.5 | 0.5089 | ff_cold | met, extracted core |
| headroom, stacked devices above Vdsat, quiet and settled | at least 50 mV | 74.67 mV | ss_cold | met, extracted core |
| settle_output_cm, output common mode before the step | within +/-25 mV | -22.19 mV | ss_hot | met, extracted core |
| system_output_cm, output common mode at the first sample after calibration | within +/-25 mV | -22.84 mV | ss_hot | met, extracted core |
| settle_input_cm, input common-mode change in the cycle before the step | within +/-5 mV | -1.80 mV | ff_cold | met, extracted core |
| system_input_cm, input common mode at the first sample after calibration | within +/-10 mV | 12.55 mV | ff_cold | missed, pending; extracted core |
| trim_half_span, trim span each side of mid-scale | at least 15.4 mV | 20.46 mV | ss_cold | met, extracted core |
| cal_residual_4sigma, residual with 48 unit copies injected | within +/-1 mV | 0.3534 mV | tt inject=-48 | met, extracted core |
| cal_zero_current, supply current during zero against quiescent | within +/-10 % | -1.17 % | tt inject=48 | met, extracted core |
| offset_stress, offset of the drawn core with its SA and SB, no mismatch | within +/-1 mV | -0.3479 mV | ff_cold | met, extracted core |
| cal_drift, offset with the code held, read at the other end of the range | within +/-1 mV | 0.4683 mV | ss_hot sample 8 | met, extracted core |

The verdict of that run for `signoff/luzora.toml` is `SIGNOFF FAIL`, on system_input_cm and model_settle alone. Both were then put on the pending list with their figures and attempts, and the CI run of commit 497fef0, which adds only documents and that list, ends `SIGNOFF OPEN` for `signoff/luzora.toml` and `SIGNOFF PASS` for `signoff/ota_core.toml` (58.5 minutes, with other simulations of this project beside it for about 15 of them), and so does the CI run of commit 010c0e3 from a fresh clone of main (56.9 minutes, nothing else running), whose cal bench only drops an unused read-temperature override. Its figures agree with those above except where the common modes at ff_cold enter: Magic wrote the extracted capacitors in another order, which moves them by a few millivolts (design notes, section 4.1), and system_input_cm reads 15.22 mV there against 12.55 mV. The faults check caught all four planted faults: the vbnc diode at L = 1.6 um (gain_dc), the DAC reference at half width (trim_half_span), the SAR's reset without the done flag (sar_reset) and a pair finger at a diffusion end (offset_stress). The drawn core has its own configuration, `signoff/ota_core.toml`, whose run in the same CI ends `SIGNOFF PASS`: Magic and KLayout find no DRC error, netgen matches 77 devices and 16 ports, its row holds the output common mode within -12.7 to +8.7 mV at tt, ss_cold and ff_cold, and its fault (the pair's well on vdd) fails LVS (doc/layout.rst). The goals of revision B stand as follows: noise_1mhz 27.9 nV/rtHz and settle_0p1 139.5 ns are met, while power at 388.6 uW against 300 uW, the core area at 12,875 um2 against about 10,000 um2, a 20 % margin on every binding row and a CI of 30 minutes are missed and stand on the pending list with their attempts. The crossings of the ranges (doc/crossings.rst, commit c7d12b9) and the calibration cases around code boundaries (doc/calibration_cases.rst, commit 9cbcbce) were not run again after revision B. The datasheet (doc/datasheet.rst) gives every row at the four corners, the model's parameters and its curves, and the design review (doc/design_review.rst, section 5) each revision B case with its cover.

## 2 Use

Two commands cover the work. The first runs the main job, the whole circuit in the system testbench at the typical corner (wake-up, calibration with 1 V held at the input, then integration at 250 ns phases). The second runs the unit tests and the whole sign-off, as CI does.

```
make system
make check
```

Four longer runs are make targets whose results are committed: `make crossings` (doc/crossings.rst, about 12 minutes before revision B), `make cal-cases` (doc/calibration_cases.rst, about an hour before revision B), `make plots` (the datasheet's curves) and `make layout-png` (the picture of the layout). The curves of this revision were drawn by `design/plots.py` from the run folders of the CI run of commit 7168ad7. `make sar-flow` and `make sar-reset` run the SAR's flow and reset test alone.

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
| cal_busy, cal_done (SAR) | output | logic | the modulator holds its sampling switches open while cal_busy is high, and resumes them only at the start of a phi1, never within a phase |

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
