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

The differential full scale is ±1.2 V times alpha, the share of the array in the top-plate capacitance. Alpha
lies between 0.94 and 0.97 over the corners, and the loss is the gain error of section 6.

4. Conversion
=============

A conversion takes 16 clock cycles. The controller updates on the rising edge of CLK. The comparator is
clocked from an output of the controller's clock tree, resets while the clock is high, and decides while it
is low. Its decision is taken by the controller on the next rising edge.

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
.. characteristics end

7. Curves
=========

The curves below were drawn by ``doc/plots.py`` from the run named in section 6 and from the model records
of ``doc/model_records.rst``.

The trim characteristic gives the comparator's trip point at each of the 64 trim codes at 0.9 V common mode
(extracted comparator, no mismatch).

.. image:: trim_characteristic.png

The offset before trim and after calibration is shown for the transistor mismatch samples (extracted
comparator, runs of one) and for the model's draws.

.. image:: offset_calibration.png

The decision time against overdrive shows the extracted comparator's times at 1 mV and 0.25 mV about its trip
point, joined by the regeneration law that the model uses.

.. image:: decision_time.png

The model's spectrum near Nyquist, and its DNL and INL, use parameters from the block runs at tt.

.. image:: model_spectrum.png

.. image:: model_linearity.png

8. Layout
=========

The comparator with its preamplifier, latch, trim DAC and clock and output buffers is drawn in Magic and
measures 36.9 µm by 51.2 µm. The sampling switches and the DAC are schematics, and the controller is placed
and routed by the stock OpenROAD flow on sky130hd.

.. image:: comparator_layout.png
