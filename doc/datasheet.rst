.. ============================================================================
.. datasheet.rst : Satvo converter datasheet
.. ============================================================================

==================================================
Satvo 10-bit 10 MS/s SAR ADC with offset self-trim
==================================================

1. Description
==============

Satvo is a 10-bit, 10 MS/s fully differential successive-approximation ADC for SKY130 at 1.8 V. The input is
sampled on the top plates of a binary MIM capacitor DAC by two bootstrapped switches. A dynamic integrating
preamplifier and a StrongARM latch resolve one bit in each 6.25 ns cycle of a 160 MHz clock, so a conversion
takes 16 cycles. At start-up the converter shorts its comparator inputs at the input common mode and searches
a 6-bit capacitive trim DAC on the latch nodes until the comparator's decisions split evenly, which removes
most of the comparator offset.

The IP contains the two sampling switches, the DAC with its reference decoupling, the comparator with its
trim DAC, and a synthesisable controller that sequences conversions and the trim search. The reference and
the clock are supplied from outside.

2. Pins
=======

The IP has the pins below.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply
     - analog 1.8 V
   * - DVDD
     - supply
     - controller 1.8 V
   * - VSS
     - ground
     - common ground
   * - VREF
     - analog in
     - 1.2 V reference, decoupled by at least 20 pF inside the DAC
   * - INP, INN
     - analog in
     - differential input
   * - CLK
     - in
     - 160 MHz clock, 50 % duty
   * - RST_N
     - in
     - asynchronous reset, low active, released synchronously inside the controller
   * - RUNLEN16
     - in
     - static; 0 for one decision for each trim step, 1 for sixteen
   * - DOUT[9:0]
     - out
     - offset-binary code, 512 at zero input
   * - DVALID
     - out
     - one-cycle strobe when DOUT changes
   * - CAL_DONE
     - out
     - high once the trim code is held
   * - TRIM[5:0]
     - out
     - trim code found at start-up, for test

3. Operating conditions
=======================

The converter is specified over the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 12 18

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD and DVDD
     - 1.7
     - 1.8
     - 1.9
     - V
   * - Junction temperature
     - -40
     - 27
     - 85
     - °C
   * - Reference VREF
     -
     - 1.2
     -
     - V
   * - Source resistance of VREF
     -
     -
     - 10
     - Ω
   * - Input common mode
     - 0.8
     - 0.9
     - 1.0
     - V
   * - Voltage on INP or INN
     - 0.2
     -
     - 1.6
     - V
   * - Source resistance of each input
     -
     - 50
     -
     - Ω
   * - Load on DOUT, DVALID and CAL_DONE
     -
     -
     - 20
     - fF
   * - Clock frequency
     -
     - 160
     -
     - MHz
   * - Conversion rate
     -
     - 10
     -
     - MS/s

The differential full scale is ±1.2 V times alpha, the share of the array in the top-plate capacitance as
the converter sees it. Alpha lies between 0.955 (ff_hot) and 0.970 (ss_cold) over the corners, so full scale
is at least ±1.146 V, and the loss is the gain error of section 6.

4. Conversion
=============

A conversion takes 16 clock cycles. The controller updates on the rising edge of CLK. The comparator is
clocked from an output of the controller's clock tree. It resets while that clock or SAMPLE is high and
decides while both are low, so it makes no clock edge while the sampling switches open. Each decision of
bits 9 to 1 is taken on the next rising edge by one register, which switches that bit's capacitor pair and
holds the bit for DOUT, so a decision that comes late is recorded as it is applied and costs at most 1 LSB.
Bit 0 is taken by a register of its own.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Cycles
     - Action
   * - 0 to 4
     - SAMPLE high, the switches track the input, and the DAC sits at its reset state
   * - 5 to 14
     - SAMPLE low. The comparator decides D9 in cycle 5 and D(14-k) in cycle k, and each decision switches
       its capacitor on the next rising edge
   * - 15
     - D0 is taken, DOUT and DVALID are updated, and the DAC returns to its reset state

The DAC switches one half of each capacitor on each side, so the top-plate common mode stays at the input
common mode during the conversion.

5. Calibration
==============

Calibration runs once after RST_N is released. The controller samples the input for five cycles, opens the
sampling switches and joins the two top plates, which then settle at the sampled common mode for six cycles.
It then searches the trim code MSB first, starting at code 32. For each bit it counts the comparator's ones
over one or sixteen decisions (RUNLEN16) and keeps the bit when the ones exceed half the run. A higher code
lowers the probability of a one. After six bits the top plates are released, CAL_DONE rises and conversions
start with the trim code held.

With RUNLEN16 low each bit is kept or dropped on the first decision taken with the new code. A code change
kicks the comparator's latch nodes through the trim capacitors, so TRIM reaches the comparator ahead of its
integration by at least the time that the comparator needs to restore them, 1.03 ns, which the controller's
timing constraints hold at the slow corners.

The trim code suits the common mode that is present during calibration. The working input common mode must
therefore be applied before RST_N is released. A change of common mode after calibration leaves a residual
offset (section 6, offset after a trim at another common mode).

The calibration takes 2 cycles of reset synchronisation, 5 of sampling, 6 of settling and 6 trim steps of
RUNLEN + 1 cycles. With RUNLEN16 high that is 115 cycles, about 0.72 µs from reset release. RUNLEN16 high
averages the comparator's noise over sixteen decisions, and RUNLEN16 low makes the search a sign search of
26 cycles.

6. Electrical characteristics
=============================

The table gives each row of the Satvo specification and the project's own rows, over the three corners (tt
at 1.8 V and 27 °C, ss at 1.7 V and -40 °C, ff at 1.9 V and 85 °C), the common modes of 0.8 V to 1.0 V where
a bench sweeps them, and the mismatch samples. Typical is the value at tt and 0.9 V, or the median of the tt
samples. The source column says whether a figure comes from the model, the schematic or the extracted
comparator layout. Noise figures are estimates from a small-signal noise analysis, because transient
simulation is noiseless.

.. characteristics begin

Figures from the CI run of commit e0af8db (.ci/run on a clean clone with an empty HOME, signoff run signoff/satvo.toml, verdict OPEN with only listed rows, every planted fault caught), written by doc/datasheet_table.py.

.. list-table::
   :header-rows: 1
   :widths: 34 8 8 8 14 7 21

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Source
   * - Comparator decision time at 1 mV overdrive about its trip point, extracted once drawn
     - 1.072
     - 1.412
     - 2.15
     - at most 3
     - ns
     - extracted
   * - Input-referred comparator noise, an estimate from .noise of the preamplifier at its integration operating point
     - 0.1614
     - 0.1614
     - 0.2134
     - at most 0.8
     - mV rms
     - extracted
   * - Input-referred comparator noise, stretch goal
     - 0.1614
     - 0.1614
     - 0.2134
     - at most 0.5 (stretch)
     - mV rms
     - extracted
   * - Largest input-referred step of the trim DAC
     - 0.5141
     - 0.8264
     - 1.04
     - at most 1.2
     - mV
     - extracted
   * - Smaller of the two input-referred trim ranges about the mid code
     - 15.86
     - 25.57
     - 32.13
     - at least 15
     - mV
     - extracted
   * - Magnitude of comparator offset after calibration, transistors, over the mismatch run
     - 0.01465
     - 0.498
     - 1.06
     - at most 1.5
     - mV
     - extracted
   * - Sigma of comparator offset before trim (reported)
     - 3.441
     - 
     - 3.512
     - reported (stretch)
     - mV
     - extracted
   * - Calibration time from reset release
     - 721.9
     - 721.9
     - 721.9
     - at most 1000
     - ns
     - RTL in Icarus
   * - Worst error of eight DC inputs after calibration, gain error divided out, typical corner
     - 0.5947
     - 0.5947
     - 0.5947
     - at most 2
     - LSB
     - extracted comparator, schematic switches and DAC
   * - Worst error of eight DC inputs after calibration, gain error divided out
     - 0.07576
     - 0.5947
     - 0.7872
     - at most 2
     - LSB
     - extracted comparator, schematic switches and DAC
   * - Gain error of the eight DC inputs (reported)
     - 3.121
     - 3.902
     - 4.831
     - reported (stretch)
     - %
     - extracted comparator, schematic switches and DAC
   * - Analog supply current at 10 MS/s, reference and logic excluded
     - 76.37
     - 76.37
     - 76.37
     - at most 150
     - uA
     - extracted comparator, schematic switches and DAC
   * - Reference charge per conversion (reported)
     - 1.172
     - 1.5
     - 1.889
     - reported (stretch)
     - pC
     - extracted comparator, schematic switches and DAC
   * - SNDR near Nyquist on the model, parameters from block simulations at the same corner
     - 60.95
     - 61.12
     - 61.12
     - at least 56
     - dB
     - model, block runs at the corner
   * - SNDR near Nyquist on the model, stretch goal
     - 60.95
     - 61.12
     - 61.12
     - at least 58 (stretch)
     - dB
     - model, block runs at the corner
   * - Largest difference between model and transistor codes of the eight DC inputs
     - 0
     - 0
     - 1
     - at most 1
     - LSB
     - model against the converter's transistors
   * - Failed checks of the controller's self-checking bench
     - 0
     - 0
     - 0
     - at most 0
     - 
     - RTL in Icarus
   * - Outputs unknown after reset in Icarus
     - 0
     - 0
     - 0
     - at most 0
     - 
     - RTL in Icarus
   * - Worst setup slack of the routed controller, slow and fast corners
     - 0.0133
     - 0.0133
     - 0.0133
     - at least 0
     - ns
     - routed controller
   * - Worst hold slack of the routed controller, slow and fast corners
     - 0.116
     - 0.116
     - 0.116
     - at least 0
     - ns
     - routed controller
   * - Detailed-route violations of the controller
     - 0
     - 0
     - 0
     - at most 0
     - 
     - routed controller
   * - Comparator decision time at 0.25 mV overdrive about its trip point
     - 2.099
     - 
     - 2.377
     - at most 2.5
     - ns
     - extracted
   * - Routed capture window less the decision time at 0.25 mV, the window running from the fall of cmp_clk to the capture of cmp at the next edge
     - 0.2618
     - 
     - 0.5391
     - at least 0
     - ns
     - extracted
   * - Least signed step of the trim DAC, over every code at tt and 0.9 V and both sides of each carry elsewhere
     - 0.4911
     - 0.7934
     - 1.004
     - at least 0
     - mV
     - extracted
   * - Lead of TRIM on the fall of cmp_clk that the flow's constraints hold, less the least lead at which the first decision after the search's changes from 0 to 32 and from 32 to 16 lies within the first_decision limit
     - 0.0221
     - 0.1753
     - 0.2581
     - at least 0
     - ns
     - extracted
   * - Largest trim step next to the code that the sign search finds, over the mismatch run
     - 0.7891
     - 0.8167
     - 0.9053
     - at most 1.25
     - mV
     - extracted
   * - Trip point of the first decision after the search's change from code 32 to 16, TRIM at its routed time, less the settled trip point at code 16, over the mismatch run
     - 0.004883
     - 0.004883
     - 0.004883
     - at most 0.05
     - mV
     - extracted
   * - Offset after a trim at 0.8 V common mode measured at 1.0 V, and the reverse, larger of the two
     - 0.2783
     - 0.7812
     - 1.548
     - at most 1.5
     - mV
     - extracted
   * - Largest voltage across any terminal pair, bulk included, of a 1.8 V device in the sampling switch
     - 1.77
     - 1.862
     - 1.956
     - at most 1.98
     - V
     - schematic
   * - On-resistance of the sampling switch, larger of VIN = 0.2 V and 1.6 V
     - 87.68
     - 92.36
     - 104.5
     - at most 150
     - ohm
     - schematic
   * - MSB step over its ideal, the array's share of the top-plate capacitance
     - 0.9451
     - 0.9578
     - 0.9671
     - at least 0.937
     - 
     - schematic
   * - Equivalent time constant of the MSB step, from the UP[8] edge to 0.5 LSB
     - 0.1244
     - 0.1498
     - 0.2443
     - at most 0.3
     - ns
     - schematic
   * - Largest ratio of an analog pin's simulated capacitance, route estimate added, to the controller load in the flow
     - 0.9893
     - 0.995
     - 1
     - at most 1.1
     - 
     - extracted comparator, schematic switches and DAC
   * - Worst error of eight DC inputs after calibration over mismatch samples, offset left in, gain error divided out
     - 0.5947
     - 0.5947
     - 0.8372
     - at most 2
     - LSB
     - extracted comparator, schematic switches and DAC
   * - Magnitude of the offset term of a gain and offset fit to the eight DC codes after calibration, over mismatch samples
     - 0.125
     - 0.5
     - 0.5
     - at most 1
     - LSB
     - extracted comparator, schematic switches and DAC
   * - Trim code found by the controller in the converter against the calibration bench's sign search on the comparator alone, both without mismatch
     - 0
     - 0
     - 1
     - at most 1
     - 
     - extracted comparator, schematic switches and DAC
   * - Array share of the top-plate capacitance with the drawn comparator clocked as in the converter
     - 0.9547
     - 0.9625
     - 0.9695
     - at least 0.937
     - 
     - block run, extracted comparator, schematic switches and DAC
   * - Largest difference between the routed delays of a fresh route and the committed table, any figure and process
     - 0
     - 0
     - 0
     - at most 0.01
     - ns
     - routed controller
   * - Change of the routed capacitance of the cmp net from the committed table
     - 0
     - 0
     - 0
     - at most 10
     - %
     - routed controller
   * - Largest code error when the decision of bit 9 or bit 5 lands, in 20 ps steps, across the routed capture window, on the routed netlist at ss_n40C_1v60
     - 1
     - 1
     - 1
     - at most 1
     - LSB
     - routed controller, gate level with its SDF
   * - Widest pulse of the wrong sense at any UP or DN pin from CAL_DONE on, gate-level sweep of the routed netlist at ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95
     - 0
     - 0
     - 0
     - at most 0.05
     - ns
     - routed controller

.. characteristics end

UP and DN are launched from the edge at which their bit is decided, and the gate-level sweep of the routed
controller showed no pulse of the wrong sense at any DAC pin at ss_100C_1v60, ss_n40C_1v60 or ff_n40C_1v95
(the flow bench of the same run). In the routed timing the flag's rise of DN and the register's fall of it on
a decision of one overlap by 0.101 ns at ss_n40C_1v60 and 0.094 ns at ss_100C_1v60, between their 50 % points,
in which the NOR's 0.25 ns rise does not reach its full swing; the route before the trim register gave
0.071 ns at both. Before this release DN pulsed for 0.34 ns to 0.46 ns on every bit
decided one; the cosimulated converter never showed those pulses, and its figures moved little with the
repair: supply current 75.1 uA before and 76.2 uA after at tt, reference charge per conversion 1.502 pC before
and 1.501 pC after at tt, 1.904 pC and 1.890 pC at ss_cold, 1.170 pC and 1.174 pC at ff_hot (CI runs of
commits d13aa89 and 73fc497). A 0.34 ns DN pulse on the MSB drew 0.689 pC from VREF for that step in place of
0.247 pC in a schematic DAC deck at ss, -40 °C and 1.7 V (design review, R29), which the repair removes.

With each trim change at its routed time, the first decision after the search's change from code 32 to 16
lies within 5 µV of the settled trip point at every corner over the mismatch run (calibration bench). The
comparator needs at most 1.01 ns of TRIM lead at the corners and 1.02 ns at ss, 85 °C, 1.7 V (trim_settle
bench), the controller's constraints hold 1.03 ns, and the route gives 2.04 ns at ss_n40C_1v60.

One project row is not met. The offset after a trim at one end of the common-mode range, measured at the
other, reaches 1.55 mV at tt (sample 5) against 1.5 mV, so the working common mode must be the one applied
during calibration. A late comparator decision costs at most 1 LSB on the routed controller (gate level at
ss_n40C_1v60), and the 0.25 mV decision leaves at least 0.26 ns of the routed capture window at ss_cold.

The model's long records (65536-point spectrum, DNL and INL from a ramp, residual offset over 1000 mismatch
draws) give SNDR of 60.89 dB to 61.09 dB, DNL within 0.14 LSB, INL within 0.20 LSB and no residual offset
beyond 1.15 mV with runs of sixteen or 1.31 mV with runs of one. They are recorded in ``doc/records.rst``.

7. Curves
=========

The curves below were drawn by ``doc/plots.py`` (``make plots``) from the CI run of commit e0af8db and from
the model records of ``doc/records.rst``, which take their parameters from the same run.

The trim characteristic gives the comparator's trip point at 0.9 V common mode (extracted comparator, no
mismatch) at each of the 64 trim codes at tt, and at the codes on both sides of each carry at ss_cold and
ff_hot, which are the codes that the trim bench runs there.

.. image:: trim_characteristic.png

The offset before trim and after calibration is shown for the transistor mismatch samples (extracted
comparator, runs of one) and for the model's draws.

.. image:: offset_calibration.png

The decision time against overdrive shows the extracted comparator's times at 1 mV and 0.25 mV about its trip
point, at each corner and common mode, joined by the regeneration law that the model uses. Only the two
points of each line are simulated.

.. image:: decision_time.png

The model's spectrum near Nyquist, and its DNL and INL, use parameters from the block runs at tt and one DAC
mismatch draw.

.. image:: model_spectrum.png

.. image:: model_linearity.png

8. Layout
=========

The comparator with its preamplifier, latch, trim DAC and clock and output buffers is drawn in Magic and
measures 36.9 µm by 54.2 µm (1996 µm²). The sampling switches and the DAC are schematics, and the controller is placed
and routed by the stock OpenROAD flow on sky130hd.

.. image:: comparator_layout.png
