.. ============================================================================
.. records.rst : long model records outside CI, from make records
.. ============================================================================

===================
Satvo model records
===================

These records come from the behavioural model alone, so every figure in them is a model figure. They were made by ``make records`` on commit 2a7eb0b, which runs ``python3 -m satvo.records``. The model samples through the switch's input-dependent resistance with kT/C noise, switches the DAC with alpha-scaled binary steps and a seeded unit mismatch draw, and decides once per clock cycle with a trimmed, noisy comparator whose late decisions return the previous one. The controller's search and SAR run cycle by cycle as in the RTL.

1. Parameters
=============

Only the typical corner was recorded, from the test case ``tests/cases/model_typical.json``, because no model run folder holds block-simulation parameters yet. The slow and fast corners are not recorded. The comparator offset sigma before trim (4.17 mV) is the calibration bench's ``offset_before_trim`` sigma on the extracted comparator at the last CI run, and is given to the script on the command line. Table 1 lists the figures that the records used.

.. list-table:: Table 1. Model figures of the recorded corner
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - alpha
     - 0.94
     - typical test case
   * - unit capacitor
     - 2.65 fF
     - typical test case
   * - unit mismatch sigma
     - 0.41 %
     - PDK figure, default of the model
   * - sampling switch
     - 60 to 120 ohm from 0.2 V to 1.6 V
     - typical test case
   * - trip point at code 32
     - 2.6 mV
     - typical test case
   * - trim step
     - 0.9 mV
     - typical test case
   * - comparator noise
     - 0.21 mV rms
     - typical test case
   * - decision time at 1 mV, regeneration
     - 1.5 ns, 0.15 ns
     - typical test case
   * - offset sigma before trim
     - 4.17 mV
     - calibration bench, extracted comparator

2. Residual offset after calibration
====================================

Each draw moves the trip point at code 32 by a Gaussian draw of 4.17 mV sigma about its typical value, runs the start-up search with its own noise seed and takes the trip point at the final code. Table 2 gives the result over 1000 draws at each run length.

.. list-table:: Table 2. Residual offset over 1000 draws at tt
   :header-rows: 1

   * - Run length
     - Mean (mV)
     - Sigma (mV)
     - Worst (mV)
     - Beyond 1.5 mV
     - At an end code
   * - 1
     - -0.440
     - 0.330
     - -1.414
     - 0
     - 0
   * - 16
     - -0.468
     - 0.266
     - -1.058
     - 0
     - 0

The mean lies near half a trim step below zero in both cases, because the search keeps the highest code whose count still favours a one. The transistor limit of 1.5 mV is not judged here, and the worst draw at a run of one comes within 0.09 mV of it.

3. Spectrum
===========

The long spectrum is a coherent tone 0.5 dB below the corner's full scale (alpha times VREF, differential peak) at 10 MS/s, on one DAC mismatch draw after calibration with runs of sixteen. Table 3 gives its figures, and ``build/records/tt/spectrum.csv`` holds the spectrum for the datasheet plot.

.. list-table:: Table 3. Long spectrum at tt
   :header-rows: 1

   * - Points
     - Tone (MHz)
     - SNDR (dB)
     - SFDR (dB)
     - ENOB
     - Trim code
   * - 65536
     - 4.9001
     - 60.87
     - 84.87
     - 9.82
     - 29

4. Linearity
============

DNL and INL come from the code histogram of a slow ramp that passes both ends of the range by 2 LSB, 64 conversions per code, on the same mismatch draw. The end codes are dropped and the LSB is the mean width of the inner codes. Table 4 gives the worst values, and ``build/records/tt/linearity.csv`` holds both curves.

.. list-table:: Table 4. Linearity at tt
   :header-rows: 1

   * - Worst DNL (LSB)
     - Worst INL (LSB)
     - Missing codes
   * - -0.137
     - +0.155
     - 0

5. Open items
=============

The records at ss_cold and ff_hot, and the typical record on block-simulation parameters, wait for model run folders that hold ``parameters.json``. They are made by naming the folders, for example ``make records RECORD_CORNERS="--run tt=FOLDER --run ss_cold=FOLDER"``.
