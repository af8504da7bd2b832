.. ============================================================================
.. datasheet.rst -- Luzora integrator OTA datasheet
.. ============================================================================

Luzora self-calibrating integrator OTA
======================================

1 Design
--------

Luzora is a fully differential two-stage OTA on SKY130 for the integrator of a
switched-capacitor delta-sigma modulator. It settles a 0.5 V differential
output step to 0.1 % inside a 250 ns phase, from 1.62 V to 1.98 V and -40 C to
105 C, and draws 389 uW at the typical corner (extracted core, CI run of commit
7168ad7).

The first stage is a PMOS-input folded cascode and the second a class-AB
push-pull stage with active current mirrors. Hybrid cascode compensation
returns each output through Ca to the folding node N1 and through Cs to N3, the
source of the PMOS cascode that drives N2. A switched-capacitor CMFB adds its
current at N3. A high-swing cascode network biases the macro from a 10 uA
reference current. At wake-up a SystemVerilog SAR shorts the inputs, runs the
OTA open loop into a StrongARM comparator and sets a 6-bit current DAC that
nulls the input offset at the folding nodes. The DAC's unit follows gm1 over
temperature, and half a unit on one side during the decisions centres the
residual on zero. After calibration the comparator is never strobed.

.. code-block:: text

     integrator: 1 pF sampling, 2 pF integrating, 1 pF load per side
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

Every figure of this datasheet names the run that made it and whether it comes
from the extracted layout, the schematic or the Verilog-A model. The OTA core
is drawn and extracted (capacitance only), with the drawn SA and SB of every
finger. The bias, CMFB, trim DAC, comparator
and calibration switches are simulated from their schematics with junction
areas and estimated wire loads. Figures marked "extracted core" come from this
mix.

2 Pins
------

The macro ``luzora`` (netlist/luzora.spice) and the SAR (rtl/sar.sv) have the
pins in the table. Every logic input reaches the analog blocks through the
macro's own inverters.

.. list-table::
   :header-rows: 1
   :widths: 18 12 28 42

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.62 V to 1.98 V
     - one supply
   * - ibias
     - input
     - 10 uA into the pin
     - bias reference
   * - vocm
     - input
     - vdd/2
     - output common-mode reference
   * - vicm
     - input
     - 0.15 V
     - input common mode, also the level of the input shorts
   * - inp, inn
     - input
     - vicm
     - OTA inputs, virtual ground of the integrator
   * - outp, outn
     - output
     - vocm +/- 0.25 V a side
     - integrator outputs
   * - phi1, phi2
     - input
     - rail to rail, non-overlapping, 1.9 MHz at most
     - modulator clock and CMFB refresh, also during calibration
   * - clk
     - input
     - 200 kHz
     - calibration clock, and the comparator strobe while zero_en is high
   * - trim0 to trim5, cal, zero_en
     - input
     - logic, from the SAR
     - DAC code, input shorts, permission for the output and N2 shorts
   * - cmp, sar_clk
     - output
     - logic, to the SAR
     - comparator decision, and the SAR clock: during calibration it rises once
       the decision is resolved, otherwise it follows clk
   * - rst_n (SAR)
     - input
     - active low
     - asynchronous reset, held low until the supply is good
   * - cal_en (SAR)
     - input
     - rising edge, asynchronous
     - starts a calibration; must stay high for at least two clk periods
   * - cal_busy, cal_done (SAR)
     - output
     - logic
     - the modulator holds its sampling switches open while cal_busy is high,
       and resumes them only at the start of a phi1, never within a phase

3 Operating conditions
----------------------

The table gives the conditions under which the characteristics of section 4
hold.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Note
   * - Supply
     - 1.62 V to 1.98 V
     -
   * - Temperature
     - -40 C to 105 C
     -
   * - Reference current
     - 10 uA
     - drawn from vdd into ibias
   * - Integrator network
     - 1 pF sampling, 2 pF integrating, 1 pF next-stage load a side
     - MIM capacitors, bottom-plate sampling, switches and signal levels below
   * - Integrating phase
     - 250 ns or longer
     - the settling benches use 500 ns phases
   * - Calibration clock
     - 200 kHz
     -

The coefficient figures (function, function_tt) need bottom-plate sampling: the
virtual-ground switches of phi1 open on an early phase, 6 ns ahead of the input
switches in the system bench. Without it the input switches' charge sets the
coefficient error, and the system bench read 0.5 % high on the schematic (a
``signoff sim`` run of the system bench before its first commit, cc45c3b, added
the early phase; design notes, section 1). The switches of both benches have L
= 0.15 um. The settle bench samples a signal centred at 0.3 V through 4 um NMOS
switches; the system bench samples one centred at 0.5 V through transmission
gates of 4 um NMOS and 8 um PMOS, with 4 um NMOS on the virtual-ground side.
The input switches must conduct at ss, -40 C and 1.62 V; minimum transmission
gates at vdd/2 do not.

The sign-off corners are those of the specification. The table lists them.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ss_hot
     - ss
     - 1.62 V
     - 105 C
     - high
   * - ff_cold
     - ff
     - 1.98 V
     - -40 C
     - low

4 Electrical characteristics
----------------------------

The table below holds every row of the specification and of the project's own
configuration, from the CI run of commit 7168ad7 (``.ci/run`` on a clean clone). Minimum and maximum are over the four corners
and every mismatch sample of a row; typical is the tt value, or the median of
the tt values where a row has several (mismatch samples, or the five start-up
cases). A stretch row gates nothing. The input noise is an estimate from
``.noise`` around the frozen transfer phase, because ngspice has no periodic
noise analysis. Rows that stand unmet are listed in section 10.

.. include:: characteristics.rst

5 Settling and loop gain
------------------------

The first figure gives the error of the 0.5 V step at tt and at the slowest
corner, for the extracted OTA and for the Verilog-A model with its parameters
from the same corner. The grey band is 0.1 % of the step. The second gives the
loop gains that run in the integrator at tt: the transfer phase (phi2), with
the sampling capacitors on the inputs, and the hold phase (phi1), with only
the integrating capacitors around the OTA, each with its crossover and phase
margin marked. Both were drawn by ``design/plots.py`` from the run folders of
the model and ac benches of the CI run of commit 7168ad7 (extracted core).

.. image:: settling.png
   :width: 80 %

.. image:: loop_gain.png
   :width: 80 %

The large step slews for about 50 ns, at half the tail current into Ca + Cs,
and undershoots the final value by about 1.5 % at tt and 2 % at ss_hot before
it settles. The hold phase has the higher feedback factor and so the higher
crossover (13.3 MHz at tt against 8.6 MHz) and the lower margin: 60.8 degrees
at tt and 58.6 degrees at ss_hot, against 70.5 and 68.7 degrees for the
transfer phase.

6 Calibration
-------------

Calibration takes one bit per clk period. While zero_en is high the comparator
strobes at the rising edge of clk, and sar_clk rises once its decision is
resolved. Outside calibration the comparator holds its last decision without a
strobe, so it puts no kick on the integrator outputs, and sar_clk follows clk. The table gives
the sequence.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - sar_clk edge after cal_en
     - Action
   * - first
     - cal, zero_en and cal_busy rise, the inputs are shorted to vicm, and the
       start-up wait begins with the code unchanged (mid-scale after a reset)
   * - second
     - MSB trial, mid-scale
   * - third to seventh
     - previous decision registered, next trial applied
   * - eighth
     - last decision registered, code final, cal_done rises, cal_busy and the
       shorts fall

The trim code survives cal_en falling, and only rst_n returns it to
mid-scale. A rising edge of cal_en during a calibration is ignored, and one
that lands on a sar_clk edge delays the start by one period at most. While cal
is high the DAC sinks one extra unit from n1a alone, half a code step, so the
SAR, which keeps the largest code whose trial still leaves outp above outn,
leaves the residual within half a step of zero (0.65 to 0.72 mV a step over
the corners). The extra unit is off once cal falls. The first figure is the
wake-up calibration of the extracted core at tt in the nominal ``cal`` run of
the CI run of commit 7168ad7: the code and the open-loop output after each
release of the shorts.

.. image:: calibration.png
   :width: 80 %

Over the 10 seeds at each corner the residual lies between -0.487 and
+0.349 mV (row cal_residual, extracted core, CI run of commit 7168ad7).

The DAC's unit is the difference current of a PMOS pair whose sides differ
only in L, so it is gm times a built-in voltage near 56 mV that holds within
1.3 % over temperature, and the span in volts follows gm1: the half-span is
20.5 mV at ss_cold, 20.7 mV at ss_hot and 22.8 mV at ff_cold (row
trim_half_span, extracted core, CI run of commit 7168ad7). The cal bench holds the code that it found and reads the
offset again at the other end of the range (105 C after a calibration at
-40 C or 27 C, -40 C after one at 105 C). Over the 20 seeds at ss_cold and
ss_hot the held offset lies between -0.466 and +0.468 mV (row cal_drift,
extracted core, same run), and
it moved from its value at the calibration by 0.197 mV at most over 145 K,
about 1.4 uV/K. A residual of half a step (0.5 mV) and that drift reach the
1 mV limit only after a change of about 370 K, so a part calibrated once at
any temperature in the range needs no recalibration for temperature. The
figure rests on the kit's threshold against L and its temperature terms,
which silicon must confirm, and on 20 seeds; a larger population was not
run.

The residual offset over 500 offset draws comes from the Verilog-A model
(bench ``model_cal``, seed 5208, sigma one quarter of the model's trim
half-span, the SAR through d_cosim and the macro's comparator on transistors).
The model has no half-unit during calibration, so its residuals lie between
zero and one step. Over the 500 draws the largest residual is 0.701 mV, the
mean 0.36 mV and the sigma 0.20 mV, and no draw lies beyond the span (row
model_cal_500, stretch, CI run of commit 7168ad7, histogram drawn from the
same run).

.. image:: residuals.png
   :width: 80 %

7 Layout
--------

The OTA core, both stages with Ca, Cs and C2, is drawn by
``layout/ota_core.py``. Every matched group is drawn so that each finger of
side a has exactly the SA/SB set of its partner, with its dummies on the same
diffusion, and the input pair is two strips with the sides exchanged, so that
both sides share one centroid. The extracted netlist carries the drawn SA and
SB of every finger, and the zero-mismatch offset of the drawn core with its
stress is -0.35 to -0.31 mV over the corners (row offset_stress). Its bounding
box is 103.2 um by 124.8 um (12,875 um2). Magic and KLayout find no DRC error,
and netgen matches 77 devices and 16 ports (``signoff run
signoff/ota_core.toml`` in the CI run of commit 7168ad7). No capacitor lies
over the input pair, and the level above must keep metal 5 out of the
capacitor area. The floorplan is described in the layout note.

.. image:: ota_core_layout.png
   :width: 40 %

8 Behavioural model
-------------------

``model/luzora_ota.va`` is the macro as the network of Fig. 2 of Yavari et al.,
"A New Compensation Technique for Two-Stage CMOS Operational Transconductance
Amplifiers" (ICECS 2003), one half circuit a side, compiled with OpenVAF. Its node equations for
side a, with currents leaving each node, are

.. code-block:: text

   N1:  C1 dv1/dt + Ca d(v1 - vo)/dt + g1 v1 - (ip - islew) - i2 = 0
   N3:  C3 dv3/dt + Cs d(v3 - vo)/dt + g3 v3 + i3 - gcmfb vcm     = 0
   N2:  C2 dv2/dt + i2 - i3                                       = 0
   out: Co dvo/dt + Ca d(vo - v1)/dt + Cs d(vo - v3)/dt
        - i5(v2a) + i4(m_a) + go vo                               = 0

where i2 and i3 are the cascode currents (EKV law at their gm + gmbs and
current, with gds across), ip is the pair current (EKV law at gm1 and islew,
with the tail node solved for the tail current; the tail's capacitance is
charged by the input common mode as well), i5 and i4 the output devices
(exponential at their own gm/ID, M4 driven through a one-pole mirror from the
other side's N2), and vcm the output common mode. The CMFB is a transconductance
into N3, because its sense capacitors follow the outputs at once. The trim
code shifts the input by trim_step (code - 31.5), and the zero pin shorts the
outputs and the two N2.

The ``model`` bench reads every parameter from block runs at the corner
being judged: the operating point of the transfer phase (the offset bench's
network) gives the gm, gds, currents and device capacitances, the extracted
netlist gives the wiring capacitance and the MIM values, and the trim bench
gives the offset and trim step. It then runs the settle deck on the
transistors and again with the model in place of the macro, with the same
switches, capacitors and clocks. The compensation solver fits the same
parameters to the fourth-order form. The table gives the parameters and the
agreement at each corner, from the CI run of commit 7168ad7 (``.ci/run`` on a clean clone).

.. include:: model_parameters.rst

The model's 0.1 % settling is longer than the extracted OTA's by 1.5 %
(ff_cold) to 23.1 % (ss_cold) (row model_settle, 15 % allowed), so the row is
missed at ss_cold and stands on the pending list. With C2 at 2.6 pF the
revision B amplifier approaches its final value with a small undershoot, while
the model undershoots further and recovers more slowly. No change of the model
has been tried yet for revision B. The solver's linear settling is 15 % to
26 % short of the measurement, because the Fig. 2 network is linear and the
step slews; the design notes give the forms of the model that were tried and
this comparison for the first cut.

9 Calibration logic
-------------------

The SAR (rtl/sar.sv) is 6 bits with a two-bit step register. The table gives
its checks, from the CI run of commit 7168ad7 (``.ci/run`` on a clean clone).

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Check
     - What is run
     - Result
   * - sar_bench
     - ``design/sar_model.py``: the SAR through d_cosim (Verilator) around the
       model and the macro's comparator, 18 cases: both ends of the range, on
       and beside three code boundaries, beyond the range, cal_en just after a
       sar_clk edge, the code held after cal_en falls, rst_n during a
       calibration and after cal_done
     - 0 failures in 18 cases
   * - sar_reset
     - ``bench/logic/sar_reset_tb.sv`` in Icarus from unknown state, outputs
       counted while rst_n is low and after it rises with no clock edge
     - 0 of 10 output bits unknown
   * - sar_route, sar_setup, sar_hold
     - ``design/sar_flow.py``: the kit's stock OpenROAD flow on sky130hd with
       the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty, a
       5 % derate, and cmp budgeted 0.6 ns before sar_clk
     - 0 violations; setup slack 0.087 ns (slow) and 0.434 ns (fast); hold slack 0.790 ns (slow) and 0.194 ns (fast)

10 Known limits
---------------

The items below stand open on the sign-off's pending list or are limits of
the models, as measured in the CI run of commit 7168ad7.

* The input common mode at the first integrator sample after calibration is
  12.55 mV from vicm at ff_cold, past the project's 10 mV (row
  system_input_cm; 15.22 mV in the CI run of commit 497fef0, with another
  order of the extracted capacitors). It comes from the output common mode, which steps by about
  11 mV when cal falls, and decays to 1.5 mV within two modulator cycles. Let
  the modulator run two cycles after cal_done before its first valid sample.
* The Verilog-A model settles up to 23.1 % slower than the extracted OTA
  (ss_cold), past the 15 % of row model_settle.
* Power is 388.6 uW at tt, within the 450 uW limit but over the 300 uW goal
  of revision B, and the core is 12,875 um2 against a goal of about
  10,000 um2. The design notes, sections 4.3 and 4.4, give the attempts.
* Some rows hold with less than 20 % margin: hold_loop_damping 0.509 at
  ff_cold against 0.5, pm_phi1 58.6 degrees at ss_hot against 55, the output
  common mode -22.8 mV at ss_hot against 25 mV.
* The common modes before the settling step are not steady to better than a
  few millivolts at ff_cold: three extractions of the same layout, which
  differ only in the order of Magic's capacitors, gave 14.5, 17.0 and 18.0 mV
  of output common-mode error there (design notes, section 4.1).
* The trim step's temperature tracking rests on the kit's threshold against L
  in two of its L bins; silicon must confirm it.
* The model holds the DC output common mode at vocm, has no noise, no half
  unit during calibration, and draws its only mismatch from its offset and
  trim parameters.
* The SAR's setup slack is small (0.087 ns at the slow corner) because cmp is budgeted only 0.6 ns
  ahead of sar_clk, the least margin that the comparator bench shows over the
  corners.
