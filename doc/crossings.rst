.. ============================================================================
.. crossings.rst : corner crossings outside CI, written by doc/crossings.py
.. ============================================================================

======================
Satvo corner crossings
======================

The runs below were made by ``make crossings`` on commit 2571ee3 (2026-12-25) with ``signoff sim``, which judges each row against its limit. Each crossing takes a corner of the sign-off configuration and moves its temperature, supply or input common mode, or sets the kit's resistors and capacitors against its transistors. The comparator is its extraction in every run, and the sampling switch and DAC are schematics, which signoff marks as on the schematic. Rows that are not met stay in the tables, and a run that failed is recorded as such.

1. ss, 85 C, 1.7 V
==================

Command: ``signoff sim signoff/satvo.toml comparator_delay trim bootstrap cdac model --corner ss_cold -j 2 --out build/crossings/0 --at temp=85 --at vdd=1.7``

The run ended with exit code 1, because a row in the table below is not met.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - comparator decision time at 1 mV overdrive about its trip point, extracted once drawn
     - at most 3
     - 1.987
     - ns
     - ss_cold temp=85.0 vcm=0.8 vdd=1.7
     - 1.6713
     - 1.987
     - met
   * - largest input-referred step of the trim DAC
     - at most 1.2
     - 0.87891
     - mV
     - ss_cold temp=85.0 vcm=1.0 vdd=1.7
     - 0.75391
     - 0.87891
     - met
   * - smaller of the two input-referred trim ranges about the mid code
     - at least 15
     - 23.236
     - mV
     - ss_cold temp=85.0 vcm=0.8 vdd=1.7
     - 23.236
     - 27.33
     - met
   * - SNDR near Nyquist on the model, parameters from block simulations at the same corner
     - at least 56
     - 61.051
     - dB
     - ss_cold temp=85.0 vdd=1.7
     - 61.051
     - 61.051
     - met on the schematic
   * - SNDR near Nyquist on the model, stretch goal
     - at least 58
     - 61.051
     - dB
     - ss_cold temp=85.0 vdd=1.7
     - 61.051
     - 61.051
     - met on the schematic (stretch)
   * - comparator decision time at 0.25 mV overdrive about its trip point
     - at most 2.5
     - 2.0766
     - ns
     - ss_cold temp=85.0 vcm=0.8 vdd=1.7
     - 1.7583
     - 2.0766
     - met
   * - least signed step of the trim DAC over every code
     - at least 0
     - 0.73047
     - mV
     - ss_cold temp=85.0 vcm=0.8 vdd=1.7
     - 0.73047
     - 0.85547
     - met
   * - largest voltage across any terminal pair, bulk included, of a 1.8 V device in the sampling switch
     - at most 1.98
     - 1.7664
     - V
     - ss_cold temp=85.0 vcm=0.8 vdd=1.7
     - 1.7664
     - 1.7664
     - met on the schematic
   * - on-resistance of the sampling switch, larger of VIN = 0.2 V and 1.6 V
     - at most 150
     - 175.38
     - ohm
     - ss_cold temp=85.0 vdd=1.7
     - 175.38
     - 175.38
     - missed on the schematic
   * - MSB step over its ideal, the array's share of the top-plate capacitance
     - at least 0.937
     - 0.97041
     -  
     - ss_cold temp=85.0 vdd=1.7
     - 0.97041
     - 0.97041
     - met on the schematic
   * - equivalent time constant of the MSB step, from the UP[8] edge to 0.5 LSB
     - at most 0.3
     - 0.17552
     - ns
     - ss_cold temp=85.0 vdd=1.7
     - 0.17552
     - 0.17552
     - met on the schematic
   * - array share of the top-plate capacitance with the drawn comparator clocked as in the converter
     - at least 0.937
     - 0.96414
     -  
     - ss_cold temp=85.0 vdd=1.7
     - 0.96414
     - 0.96414
     - met on the schematic

2. ff, -40 C, 1.9 V
===================

Command: ``signoff sim signoff/satvo.toml comparator_delay trim bootstrap cdac model --corner ff_hot -j 2 --out build/crossings/1 --at temp=-40 --at vdd=1.9``

The table gives the rows that the run judged.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - comparator decision time at 1 mV overdrive about its trip point, extracted once drawn
     - at most 3
     - 1.2131
     - ns
     - ff_hot temp=-40.0 vcm=0.8 vdd=1.9
     - 0.99013
     - 1.2131
     - met
   * - largest input-referred step of the trim DAC
     - at most 1.2
     - 0.92578
     - mV
     - ff_hot temp=-40.0 vcm=1.0 vdd=1.9
     - 0.73047
     - 0.92578
     - met
   * - smaller of the two input-referred trim ranges about the mid code
     - at least 15
     - 22.529
     - mV
     - ff_hot temp=-40.0 vcm=0.8 vdd=1.9
     - 22.529
     - 28.666
     - met
   * - SNDR near Nyquist on the model, parameters from block simulations at the same corner
     - at least 56
     - 61.217
     - dB
     - ff_hot temp=-40.0 vdd=1.9
     - 61.217
     - 61.217
     - met on the schematic
   * - SNDR near Nyquist on the model, stretch goal
     - at least 58
     - 61.217
     - dB
     - ff_hot temp=-40.0 vdd=1.9
     - 61.217
     - 61.217
     - met on the schematic (stretch)
   * - comparator decision time at 0.25 mV overdrive about its trip point
     - at most 2.5
     - 1.2584
     - ns
     - ff_hot temp=-40.0 vcm=0.8 vdd=1.9
     - 1.0335
     - 1.2584
     - met
   * - least signed step of the trim DAC over every code
     - at least 0
     - 0.70703
     - mV
     - ff_hot temp=-40.0 vcm=0.8 vdd=1.9
     - 0.70703
     - 0.88672
     - met
   * - largest voltage across any terminal pair, bulk included, of a 1.8 V device in the sampling switch
     - at most 1.98
     - 1.9597
     - V
     - ff_hot temp=-40.0 vcm=0.8 vdd=1.9
     - 1.9597
     - 1.9597
     - met on the schematic
   * - on-resistance of the sampling switch, larger of VIN = 0.2 V and 1.6 V
     - at most 150
     - 71.888
     - ohm
     - ff_hot temp=-40.0 vdd=1.9
     - 71.888
     - 71.888
     - met on the schematic
   * - MSB step over its ideal, the array's share of the top-plate capacitance
     - at least 0.937
     - 0.95129
     -  
     - ff_hot temp=-40.0 vdd=1.9
     - 0.95129
     - 0.95129
     - met on the schematic
   * - equivalent time constant of the MSB step, from the UP[8] edge to 0.5 LSB
     - at most 0.3
     - 0.086275
     - ns
     - ff_hot temp=-40.0 vdd=1.9
     - 0.086275
     - 0.086275
     - met on the schematic
   * - array share of the top-plate capacitance with the drawn comparator clocked as in the converter
     - at least 0.937
     - 0.93792
     -  
     - ff_hot temp=-40.0 vdd=1.9
     - 0.93792
     - 0.93792
     - met on the schematic

3. ff, 85 C, 1.7 V
==================

Command: ``signoff sim signoff/satvo.toml comparator_delay trim bootstrap cdac model --corner ff_hot -j 2 --out build/crossings/2 --at temp=85 --at vdd=1.7``

The run ended with exit code 1, because a row in the table below is not met.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - comparator decision time at 1 mV overdrive about its trip point, extracted once drawn
     - at most 3
     - 1.3953
     - ns
     - ff_hot temp=85.0 vcm=0.8 vdd=1.7
     - 1.2061
     - 1.3953
     - met
   * - largest input-referred step of the trim DAC
     - at most 1.2
     - 0.96484
     - mV
     - ff_hot temp=85.0 vcm=1.0 vdd=1.7
     - 0.82422
     - 0.96484
     - met
   * - smaller of the two input-referred trim ranges about the mid code
     - at least 15
     - 25.408
     - mV
     - ff_hot temp=85.0 vcm=0.8 vdd=1.7
     - 25.408
     - 29.893
     - met
   * - SNDR near Nyquist on the model, parameters from block simulations at the same corner
     - at least 56
     - 60.979
     - dB
     - ff_hot temp=85.0 vdd=1.7
     - 60.979
     - 60.979
     - met on the schematic
   * - SNDR near Nyquist on the model, stretch goal
     - at least 58
     - 60.979
     - dB
     - ff_hot temp=85.0 vdd=1.7
     - 60.979
     - 60.979
     - met on the schematic (stretch)
   * - comparator decision time at 0.25 mV overdrive about its trip point
     - at most 2.5
     - 1.449
     - ns
     - ff_hot temp=85.0 vcm=0.8 vdd=1.7
     - 1.2588
     - 1.449
     - met
   * - least signed step of the trim DAC over every code
     - at least 0
     - 0.79297
     - mV
     - ff_hot temp=85.0 vcm=0.8 vdd=1.7
     - 0.79297
     - 0.93359
     - met
   * - largest voltage across any terminal pair, bulk included, of a 1.8 V device in the sampling switch
     - at most 1.98
     - 1.7558
     - V
     - ff_hot temp=85.0 vcm=1.0 vdd=1.7
     - 1.7558
     - 1.7558
     - met on the schematic
   * - on-resistance of the sampling switch, larger of VIN = 0.2 V and 1.6 V
     - at most 150
     - 139.54
     - ohm
     - ff_hot temp=85.0 vdd=1.7
     - 139.54
     - 139.54
     - met on the schematic
   * - MSB step over its ideal, the array's share of the top-plate capacitance
     - at least 0.937
     - 0.95094
     -  
     - ff_hot temp=85.0 vdd=1.7
     - 0.95094
     - 0.95094
     - met on the schematic
   * - equivalent time constant of the MSB step, from the UP[8] edge to 0.5 LSB
     - at most 0.3
     - 0.11055
     - ns
     - ff_hot temp=85.0 vdd=1.7
     - 0.11055
     - 0.11055
     - met on the schematic
   * - array share of the top-plate capacitance with the drawn comparator clocked as in the converter
     - at least 0.937
     - 0.93412
     -  
     - ff_hot temp=85.0 vdd=1.7
     - 0.93412
     - 0.93412
     - missed on the schematic

4. tt, -40 C, 1.7 V
===================

Command: ``signoff sim signoff/satvo.toml comparator_delay trim bootstrap cdac model --corner tt -j 2 --out build/crossings/3 --at temp=-40 --at vdd=1.7``

The table gives the rows that the run judged.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - comparator decision time at 1 mV overdrive about its trip point, extracted once drawn
     - at most 3
     - 1.7251
     - ns
     - tt temp=-40.0 vcm=0.8 vdd=1.7
     - 1.481
     - 1.7251
     - met
   * - largest input-referred step of the trim DAC
     - at most 1.2
     - 0.74609
     - mV
     - tt temp=-40.0 vcm=1.0 vdd=1.7
     - 0.58203
     - 0.74609
     - met
   * - smaller of the two input-referred trim ranges about the mid code
     - at least 15
     - 18.092
     - mV
     - tt temp=-40.0 vcm=0.8 vdd=1.7
     - 18.092
     - 23.166
     - met
   * - SNDR near Nyquist on the model, parameters from block simulations at the same corner
     - at least 56
     - 61.098
     - dB
     - tt temp=-40.0 vdd=1.7
     - 61.098
     - 61.098
     - met on the schematic
   * - SNDR near Nyquist on the model, stretch goal
     - at least 58
     - 61.098
     - dB
     - tt temp=-40.0 vdd=1.7
     - 61.098
     - 61.098
     - met on the schematic (stretch)
   * - comparator decision time at 0.25 mV overdrive about its trip point
     - at most 2.5
     - 1.8612
     - ns
     - tt temp=-40.0 vcm=0.8 vdd=1.7
     - 1.6084
     - 1.8612
     - met
   * - least signed step of the trim DAC over every code
     - at least 0
     - 0.56641
     - mV
     - tt temp=-40.0 vcm=0.8 vdd=1.7
     - 0.56641
     - 0.71484
     - met
   * - largest voltage across any terminal pair, bulk included, of a 1.8 V device in the sampling switch
     - at most 1.98
     - 1.7673
     - V
     - tt temp=-40.0 vcm=1.0 vdd=1.7
     - 1.7672
     - 1.7673
     - met on the schematic
   * - on-resistance of the sampling switch, larger of VIN = 0.2 V and 1.6 V
     - at most 150
     - 109.81
     - ohm
     - tt temp=-40.0 vdd=1.7
     - 109.81
     - 109.81
     - met on the schematic
   * - MSB step over its ideal, the array's share of the top-plate capacitance
     - at least 0.937
     - 0.96249
     -  
     - tt temp=-40.0 vdd=1.7
     - 0.96249
     - 0.96249
     - met on the schematic
   * - equivalent time constant of the MSB step, from the UP[8] edge to 0.5 LSB
     - at most 0.3
     - 0.12294
     - ns
     - tt temp=-40.0 vdd=1.7
     - 0.12294
     - 0.12294
     - met on the schematic
   * - array share of the top-plate capacitance with the drawn comparator clocked as in the converter
     - at least 0.937
     - 0.94919
     -  
     - tt temp=-40.0 vdd=1.7
     - 0.94919
     - 0.94919
     - met on the schematic

5. ss transistors with low resistors and capacitors, -40 C, 1.7 V
=================================================================

Command: ``signoff sim build/crossings/passives.toml bootstrap cdac model --corner ss_cold_passive_low -j 2 --out build/crossings/4``

The table gives the rows that the run judged.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - SNDR near Nyquist on the model, parameters from block simulations at the same corner
     - at least 56
     - 60.932
     - dB
     - ss_cold_passive_low
     - 60.932
     - 60.932
     - met on the schematic
   * - SNDR near Nyquist on the model, stretch goal
     - at least 58
     - 60.932
     - dB
     - ss_cold_passive_low
     - 60.932
     - 60.932
     - met on the schematic (stretch)
   * - largest voltage across any terminal pair, bulk included, of a 1.8 V device in the sampling switch
     - at most 1.98
     - 1.7696
     - V
     - ss_cold_passive_low vcm=1.0
     - 1.7696
     - 1.7696
     - met on the schematic
   * - on-resistance of the sampling switch, larger of VIN = 0.2 V and 1.6 V
     - at most 150
     - 138.5
     - ohm
     - ss_cold_passive_low
     - 138.5
     - 138.5
     - met on the schematic
   * - MSB step over its ideal, the array's share of the top-plate capacitance
     - at least 0.937
     - 0.94984
     -  
     - ss_cold_passive_low
     - 0.94984
     - 0.94984
     - met on the schematic
   * - equivalent time constant of the MSB step, from the UP[8] edge to 0.5 LSB
     - at most 0.3
     - 0.11496
     - ns
     - ss_cold_passive_low
     - 0.11496
     - 0.11496
     - met on the schematic
   * - array share of the top-plate capacitance with the drawn comparator clocked as in the converter
     - at least 0.937
     - 0.9429
     -  
     - ss_cold_passive_low
     - 0.9429
     - 0.9429
     - met on the schematic

6. ff transistors with high resistors and capacitors, 85 C, 1.9 V
=================================================================

Command: ``signoff sim build/crossings/passives.toml bootstrap cdac model --corner ff_hot_passive_high -j 2 --out build/crossings/5``

The table gives the rows that the run judged.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - SNDR near Nyquist on the model, parameters from block simulations at the same corner
     - at least 56
     - 61.012
     - dB
     - ff_hot_passive_high
     - 61.012
     - 61.012
     - met on the schematic
   * - SNDR near Nyquist on the model, stretch goal
     - at least 58
     - 61.012
     - dB
     - ff_hot_passive_high
     - 61.012
     - 61.012
     - met on the schematic (stretch)
   * - largest voltage across any terminal pair, bulk included, of a 1.8 V device in the sampling switch
     - at most 1.98
     - 1.9558
     - V
     - ff_hot_passive_high vcm=1.0
     - 1.9558
     - 1.9558
     - met on the schematic
   * - on-resistance of the sampling switch, larger of VIN = 0.2 V and 1.6 V
     - at most 150
     - 105.3
     - ohm
     - ff_hot_passive_high
     - 105.3
     - 105.3
     - met on the schematic
   * - MSB step over its ideal, the array's share of the top-plate capacitance
     - at least 0.937
     - 0.97134
     -  
     - ff_hot_passive_high
     - 0.97134
     - 0.97134
     - met on the schematic
   * - equivalent time constant of the MSB step, from the UP[8] edge to 0.5 LSB
     - at most 0.3
     - 0.1347
     - ns
     - ff_hot_passive_high
     - 0.1347
     - 0.1347
     - met on the schematic
   * - array share of the top-plate capacitance with the drawn comparator clocked as in the converter
     - at least 0.937
     - 0.96145
     -  
     - ff_hot_passive_high
     - 0.96145
     - 0.96145
     - met on the schematic

7. tt, common mode 0.8 V
========================

Command: ``signoff sim signoff/satvo.toml converter --corner tt -j 2 --out build/crossings/6 --at vcm=0.8``

The table gives the rows that the run judged.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - worst error of eight DC inputs after calibration, gain error divided out, typical corner
     - at most 2
     - 0.74186
     - LSB
     - tt vcm=0.8
     - 0.74186
     - 0.74186
     - met on the schematic
   * - worst error of eight DC inputs after calibration, gain error divided out
     - at most 2
     - 0.74186
     - LSB
     - tt vcm=0.8
     - 0.74186
     - 0.74186
     - met on the schematic
   * - gain error of the eight DC inputs (reported)
     - no limit
     - 5.082
     - %
     - tt vcm=0.8
     - 5.082
     - 5.082
     - measured on the schematic (stretch)
   * - analog supply current at 10 MS/s, reference and logic excluded
     - at most 150
     - 88.975
     - uA
     - tt vcm=0.8
     - 88.975
     - 88.975
     - met on the schematic
   * - reference charge per conversion (reported)
     - no limit
     - 1.4982
     - pC
     - tt vcm=0.8
     - 1.4982
     - 1.4982
     - measured on the schematic (stretch)
   * - largest difference between model and transistor codes of the eight DC inputs
     - at most 1
     - 1
     - LSB
     - tt vcm=0.8
     - 1
     - 1
     - met on the schematic
   * - worst error of eight DC inputs after calibration over mismatch samples, offset left in, gain error divided out
     - at most 2
     - 0.74186
     - LSB
     - tt vcm=0.8 sample 1
     - 0.74186
     - 0.74186
     - met on the schematic
   * - magnitude of the offset term of a gain and offset fit to the eight DC codes after calibration, over mismatch samples
     - at most 1
     - 0.375
     - LSB
     - tt vcm=0.8 sample 1
     - 0.375
     - 0.375
     - met on the schematic
   * - trim code found by the controller in the converter against the calibration bench's sign search on the comparator alone, both without mismatch
     - at most 1
     - 0
     -  
     - tt vcm=0.8
     - 0
     - 0
     - met on the schematic

8. tt, common mode 1.0 V
========================

Command: ``signoff sim signoff/satvo.toml converter --corner tt -j 2 --out build/crossings/7 --at vcm=1.0``

The table gives the rows that the run judged.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - worst error of eight DC inputs after calibration, gain error divided out, typical corner
     - at most 2
     - 1.156
     - LSB
     - tt vcm=1.0
     - 1.156
     - 1.156
     - met on the schematic
   * - worst error of eight DC inputs after calibration, gain error divided out
     - at most 2
     - 1.156
     - LSB
     - tt vcm=1.0
     - 1.156
     - 1.156
     - met on the schematic
   * - gain error of the eight DC inputs (reported)
     - no limit
     - 5.2486
     - %
     - tt vcm=1.0
     - 5.2486
     - 5.2486
     - measured on the schematic (stretch)
   * - analog supply current at 10 MS/s, reference and logic excluded
     - at most 150
     - 95.83
     - uA
     - tt vcm=1.0
     - 95.83
     - 95.83
     - met on the schematic
   * - reference charge per conversion (reported)
     - no limit
     - 1.4977
     - pC
     - tt vcm=1.0
     - 1.4977
     - 1.4977
     - measured on the schematic (stretch)
   * - largest difference between model and transistor codes of the eight DC inputs
     - at most 1
     - 1
     - LSB
     - tt vcm=1.0
     - 1
     - 1
     - met on the schematic
   * - worst error of eight DC inputs after calibration over mismatch samples, offset left in, gain error divided out
     - at most 2
     - 1.156
     - LSB
     - tt vcm=1.0 sample 3
     - 0.73177
     - 1.156
     - met on the schematic
   * - magnitude of the offset term of a gain and offset fit to the eight DC codes after calibration, over mismatch samples
     - at most 1
     - 0.375
     - LSB
     - tt vcm=1.0 sample 3
     - 0
     - 0.375
     - met on the schematic
   * - trim code found by the controller in the converter against the calibration bench's sign search on the comparator alone, both without mismatch
     - at most 1
     - 0
     -  
     - tt vcm=1.0
     - 0
     - 0
     - met on the schematic

