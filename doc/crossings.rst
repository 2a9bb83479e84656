.. ============================================================================
.. crossings.rst : corner crossings outside CI, written by doc/crossings.py
.. ============================================================================

======================
Satvo corner crossings
======================

The runs below were made by ``make crossings`` on commit 6de9159 (2026-12-25) with ``signoff sim``, which judges each row against its limit. Each crossing takes a corner of the sign-off configuration and moves its temperature, supply or input common mode. The comparator is its extraction in every run, and the sampling switch and DAC are schematics, which signoff marks as on the schematic. Rows that are not met stay in the tables, and a run that failed is recorded as such.

1. ss, 85 C, 1.7 V
==================

Command: ``signoff sim signoff/satvo.toml comparator_delay trim --corner ss_cold -j 3 --out build/crossings/0 --at temp=85 --at vdd=1.7``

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

2. ff, -40 C, 1.9 V
===================

Command: ``signoff sim signoff/satvo.toml comparator_delay trim --corner ff_hot -j 3 --out build/crossings/1 --at temp=-40 --at vdd=1.9``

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

3. ff, 85 C, 1.7 V
==================

Command: ``signoff sim signoff/satvo.toml comparator_delay trim --corner ff_hot -j 3 --out build/crossings/2 --at temp=85 --at vdd=1.7``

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

4. tt, -40 C, 1.7 V
===================

Command: ``signoff sim signoff/satvo.toml comparator_delay trim --corner tt -j 3 --out build/crossings/3 --at temp=-40 --at vdd=1.7``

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

5. tt, common mode 0.8 V
========================

Command: ``signoff sim signoff/satvo.toml converter --corner tt -j 3 --out build/crossings/4 --at vcm=0.8``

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
     - 89.171
     - uA
     - tt vcm=0.8
     - 89.171
     - 89.171
     - met on the schematic
   * - reference charge per conversion (reported)
     - no limit
     - 1.4992
     - pC
     - tt vcm=0.8
     - 1.4992
     - 1.4992
     - measured on the schematic (stretch)
   * - largest difference between model and transistor codes of the eight DC inputs
     - at most 1
     -  
     - LSB
     -  
     -  
     -  
     - not measured
   * - worst error of eight DC inputs after calibration over mismatch samples, offset left in, gain error divided out
     - at most 2
     - 0.74186
     - LSB
     - tt vcm=0.8 sample 1
     - 0.54643
     - 0.74186
     - met on the schematic
   * - magnitude of the offset term of a gain and offset fit to the eight DC codes after calibration, over mismatch samples
     - at most 1
     - 0.375
     - LSB
     - tt vcm=0.8 sample 1
     - 0.125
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

6. tt, common mode 1.0 V
========================

Command: ``signoff sim signoff/satvo.toml converter --corner tt -j 3 --out build/crossings/5 --at vcm=1.0``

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
   * - worst error of eight DC inputs after calibration, gain error divided out, typical corner
     - at most 2
     - 1.1196
     - LSB
     - tt vcm=1.0
     - 1.1196
     - 1.1196
     - met on the schematic
   * - worst error of eight DC inputs after calibration, gain error divided out
     - at most 2
     - 1.1196
     - LSB
     - tt vcm=1.0
     - 1.1196
     - 1.1196
     - met on the schematic
   * - gain error of the eight DC inputs (reported)
     - no limit
     - 5.3415
     - %
     - tt vcm=1.0
     - 5.3415
     - 5.3415
     - measured on the schematic (stretch)
   * - analog supply current at 10 MS/s, reference and logic excluded
     - at most 150
     - 95.844
     - uA
     - tt vcm=1.0
     - 95.844
     - 95.844
     - met on the schematic
   * - reference charge per conversion (reported)
     - no limit
     - 1.4984
     - pC
     - tt vcm=1.0
     - 1.4984
     - 1.4984
     - measured on the schematic (stretch)
   * - largest difference between model and transistor codes of the eight DC inputs
     - at most 1
     -  
     - LSB
     -  
     -  
     -  
     - not measured
   * - worst error of eight DC inputs after calibration over mismatch samples, offset left in, gain error divided out
     - at most 2
     - 1.1196
     - LSB
     - tt vcm=1.0 sample 3
     - 0.76268
     - 1.1196
     - met on the schematic
   * - magnitude of the offset term of a gain and offset fit to the eight DC codes after calibration, over mismatch samples
     - at most 1
     - 0.375
     - LSB
     - tt vcm=1.0 sample 3
     - 0.125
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

