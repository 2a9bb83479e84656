.. ============================================================================
.. records.rst : long model records outside CI, from make records
.. ============================================================================

===================
Satvo model records
===================

These records come from the behavioural model alone, so every figure in them is a model figure. They were made by ``make records`` (``python3 -m satvo.records``) on commit e0af8db, with the parameters that the model bench wrote into its run folders (``parameters.json``) in the CI run of that commit, at tt, ss_cold and ff_hot. The model samples through the switch's input-dependent resistance with kT/C noise, switches the DAC with alpha-scaled binary steps and a seeded unit mismatch draw, and decides once per clock cycle with a trimmed, noisy comparator whose late decisions return the previous one. The controller's search and SAR run cycle by cycle as in the RTL.

1. Parameters
=============

Table 1 lists the figures of the block simulations that the model bench ran at each corner (extracted comparator, schematic switch and DAC). The unit mismatch sigma (0.41 %) is a default of the model, not the kit's figure at the drawn unit size (design review, R23). The comparator offset sigma before trim (3.51 mV) is the largest of the three corners' ``offset_before_trim`` sigmas of the calibration bench in the same CI run (ss_cold, 16 samples of the extracted comparator), and is given to the script on the command line.

.. list-table:: Table 1. Model figures of each corner
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - alpha
     - 0.9625
     - 0.9695
     - 0.9547
   * - unit capacitor (fF)
     - 2.645
     - 3.457
     - 1.981
   * - switch resistance, 0.2 V to 1.6 V (ohm)
     - 62.4 to 92.4
     - 59.4 to 104.5
     - 64.3 to 87.7
   * - trip point at code 32 (mV)
     - -0.60
     - -0.39
     - -0.98
   * - trim step (mV)
     - 0.802
     - 0.564
     - 0.928
   * - comparator noise, estimate (mV rms)
     - 0.161
     - 0.213
     - 0.202
   * - decision time at 1 mV (ns)
     - 1.412
     - 1.916
     - 1.143
   * - regeneration time constant (ps)
     - 44.9
     - 168.5
     - 28.7

2. Residual offset after calibration
====================================

Each draw moves the trip point at code 32 by a Gaussian draw of 3.51 mV sigma about the corner's own value, runs the start-up search with its own noise seed and takes the trip point at the final code. Table 2 gives the result over 1000 draws for each corner and run length.

.. list-table:: Table 2. Residual offset over 1000 draws
   :header-rows: 1

   * - Corner
     - Run length
     - Mean (mV)
     - Sigma (mV)
     - Worst (mV)
     - Beyond 1.5 mV
     - At an end code
   * - tt
     - 1
     - -0.392
     - 0.280
     - -1.173
     - 0
     - 0
   * - tt
     - 16
     - -0.414
     - 0.236
     - -0.903
     - 0
     - 0
   * - ss_cold
     - 1
     - -0.297
     - 0.264
     - -1.039
     - 0
     - 0
   * - ss_cold
     - 16
     - -0.295
     - 0.173
     - -0.725
     - 0
     - 0
   * - ff_hot
     - 1
     - -0.478
     - 0.348
     - -1.308
     - 0
     - 0
   * - ff_hot
     - 16
     - -0.485
     - 0.281
     - -1.149
     - 0
     - 0

No draw of the 1000 at any corner ends beyond the 1.5 mV limit that the specification sets on the transistors, the worst being -1.308 mV at ff_hot with runs of one, and no search ends at an end code. The mean lies near half a trim step below zero, because the search keeps the highest code whose count still favours a one. Runs of sixteen average the comparator's noise, so their spread is smaller than that of runs of one, and none of their draws reaches 1.15 mV. The trim step is largest at ff_hot (0.93 mV), where the worst draws lie. The model decides each trial on a settled trim code, as the transistors now do (design failures, entry 68).

3. Spectrum
===========

The long spectrum is a coherent tone 0.5 dB below the corner's full scale (alpha times VREF, differential peak) at 10 MS/s, on one DAC mismatch draw after calibration with runs of sixteen. Table 3 gives its figures, and ``build/records/CORNER/spectrum.csv`` holds the spectrum for the datasheet plot.

.. list-table:: Table 3. Long spectrum, 65536 points, tone at 4.9001 MHz
   :header-rows: 1

   * - Corner
     - SNDR (dB)
     - SFDR (dB)
     - ENOB
     - Trim code
   * - tt
     - 61.09
     - 83.75
     - 9.86
     - 32
   * - ss_cold
     - 60.89
     - 83.60
     - 9.82
     - 32
   * - ff_hot
     - 60.97
     - 83.38
     - 9.84
     - 32

4. Linearity
============

DNL and INL come from the code histogram of a slow ramp that passes both ends of the range by 2 LSB, 64 conversions per code, on the same mismatch draw. The end codes are dropped and the LSB is the mean width of the inner codes. Table 4 gives the worst values, and ``build/records/CORNER/linearity.csv`` holds both curves.

.. list-table:: Table 4. Linearity
   :header-rows: 1

   * - Corner
     - Worst DNL (LSB)
     - Worst INL (LSB)
     - Missing codes
   * - tt
     - +0.114
     - -0.150
     - 0
   * - ss_cold
     - -0.137
     - +0.197
     - 0
   * - ff_hot
     - -0.137
     - +0.166
     - 0

5. What the records leave out
=============================

The model takes its capture instants from the routed delays, but holds no comparator kickback beyond what alpha takes in and no reference settling. The DAC mismatch is one draw for each corner, with the model's default unit sigma rather than the kit's (design review, R23).
