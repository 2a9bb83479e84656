.. ============================================================================
.. crossings.rst : corner crossings outside CI, written by doc/crossings.py
.. ============================================================================

======================
Satvo corner crossings
======================

The runs below were made by ``make crossings`` on commit e0af8db (2026-12-27) with ``signoff sim``, which judges each row against its limit. Each crossing takes a corner of the sign-off configuration and moves its temperature, supply or input common mode, or sets the kit's resistors and capacitors against its transistors. The comparator is its extraction in every run, and the sampling switch and DAC are schematics, which signoff marks as on the schematic. Rows that are not met stay in the tables, and a run that failed is recorded as such.

1. ss, 85 C, 1.7 V
==================

Command: ``signoff sim signoff/satvo.toml comparator_delay trim trim_settle bootstrap switch cdac model --corner ss_cold -j 2 --out build/crossings/0 --at temp=85 --at vdd=1.7``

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
     - 2.0381
     - ns
     - ss_cold temp=85.0 vcm=0.8 vdd=1.7
     - 1.7169
     - 2.0381
     - met
   * - largest input-referred step of the trim DAC
     - at most 1.2
     - 0.8688
     - mV
     - ss_cold temp=85.0 vcm=1.0 vdd=1.7
     - 0.73783
     - 0.8688
     - met
   * - smaller of the two input-referred trim ranges about the mid code
     - at least 15
     - 22.82
     - mV
     - ss_cold temp=85.0 vcm=0.8 vdd=1.7
     - 22.82
     - 26.827
     - met
   * - SNDR near Nyquist on the model, parameters from block simulations at the same corner
     - at least 56
     - 61.032
     - dB
     - ss_cold temp=85.0 vdd=1.7
     - 61.032
     - 61.032
     - met on the schematic
   * - SNDR near Nyquist on the model, stretch goal
     - at least 58
     - 61.032
     - dB
     - ss_cold temp=85.0 vdd=1.7
     - 61.032
     - 61.032
     - met on the schematic (stretch)
   * - comparator decision time at 0.25 mV overdrive about its trip point
     - at most 2.5
     - 2.1278
     - ns
     - ss_cold temp=85.0 vcm=0.8 vdd=1.7
     - 1.8032
     - 2.1278
     - met
   * - routed capture window less the decision time at 0.25 mV, the window running from the fall of cmp_clk to the capture of cmp at the next edge
     - at least 0
     - 0.5107
     - ns
     - ss_cold temp=85.0 vcm=0.8 vdd=1.7
     - 0.5107
     - 0.8353
     - met
   * - least signed step of the trim DAC, over every code at tt and 0.9 V and both sides of each carry elsewhere
     - at least 0
     - 0.7129
     - mV
     - ss_cold temp=85.0 vcm=0.8 vdd=1.7
     - 0.7129
     - 0.83386
     - met
   * - lead of TRIM on the fall of cmp_clk that the flow's constraints hold, less the least lead at which the first decision after the search's changes from 0 to 32 and from 32 to 16 lies within the first_decision limit
     - at least 0
     - 0.0051
     - ns
     - ss_cold temp=85.0 vcm=1.0 vdd=1.7
     - 0.0051
     - 0.0344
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
     - 141.67
     - ohm
     - ss_cold temp=85.0 vdd=1.7
     - 141.67
     - 141.67
     - met on the schematic
   * - MSB step over its ideal, the array's share of the top-plate capacitance
     - at least 0.937
     - 0.96679
     -  
     - ss_cold temp=85.0 vdd=1.7
     - 0.96679
     - 0.96679
     - met on the schematic
   * - equivalent time constant of the MSB step, from the UP[8] edge to 0.5 LSB
     - at most 0.3
     - 0.21382
     - ns
     - ss_cold temp=85.0 vdd=1.7
     - 0.21382
     - 0.21382
     - met on the schematic
   * - array share of the top-plate capacitance with the drawn comparator clocked as in the converter
     - at least 0.937
     - 0.96982
     -  
     - ss_cold temp=85.0 vdd=1.7
     - 0.96982
     - 0.96982
     - met on the schematic

2. ff, -40 C, 1.9 V
===================

Command: ``signoff sim signoff/satvo.toml comparator_delay trim trim_settle bootstrap switch cdac model --corner ff_hot -j 2 --out build/crossings/1 --at temp=-40 --at vdd=1.9``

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
     - 1.2547
     - ns
     - ff_hot temp=-40.0 vcm=0.8 vdd=1.9
     - 1.0282
     - 1.2547
     - met
   * - largest input-referred step of the trim DAC
     - at most 1.2
     - 0.90782
     - mV
     - ff_hot temp=-40.0 vcm=1.0 vdd=1.9
     - 0.71753
     - 0.90782
     - met
   * - smaller of the two input-referred trim ranges about the mid code
     - at least 15
     - 22.162
     - mV
     - ff_hot temp=-40.0 vcm=0.8 vdd=1.9
     - 22.162
     - 28.165
     - met
   * - SNDR near Nyquist on the model, parameters from block simulations at the same corner
     - at least 56
     - 61.244
     - dB
     - ff_hot temp=-40.0 vdd=1.9
     - 61.244
     - 61.244
     - met on the schematic
   * - SNDR near Nyquist on the model, stretch goal
     - at least 58
     - 61.244
     - dB
     - ff_hot temp=-40.0 vdd=1.9
     - 61.244
     - 61.244
     - met on the schematic (stretch)
   * - comparator decision time at 0.25 mV overdrive about its trip point
     - at most 2.5
     - 1.2999
     - ns
     - ff_hot temp=-40.0 vcm=0.8 vdd=1.9
     - 1.0717
     - 1.2999
     - met
   * - routed capture window less the decision time at 0.25 mV, the window running from the fall of cmp_clk to the capture of cmp at the next edge
     - at least 0
     - 1.7132
     - ns
     - ff_hot temp=-40.0 vcm=0.8 vdd=1.9
     - 1.7132
     - 1.9414
     - met
   * - least signed step of the trim DAC, over every code at tt and 0.9 V and both sides of each carry elsewhere
     - at least 0
     - 0.68351
     - mV
     - ff_hot temp=-40.0 vcm=0.8 vdd=1.9
     - 0.68351
     - 0.86836
     - met
   * - lead of TRIM on the fall of cmp_clk that the flow's constraints hold, less the least lead at which the first decision after the search's changes from 0 to 32 and from 32 to 16 lies within the first_decision limit
     - at least 0
     - 0.2928
     - ns
     - ff_hot temp=-40.0 vcm=1.0 vdd=1.9
     - 0.2928
     - 0.3163
     - met
   * - largest voltage across any terminal pair, bulk included, of a 1.8 V device in the sampling switch
     - at most 1.98
     - 1.9595
     - V
     - ff_hot temp=-40.0 vcm=0.8 vdd=1.9
     - 1.9595
     - 1.9595
     - met on the schematic
   * - on-resistance of the sampling switch, larger of VIN = 0.2 V and 1.6 V
     - at most 150
     - 57.836
     - ohm
     - ff_hot temp=-40.0 vdd=1.9
     - 57.836
     - 57.836
     - met on the schematic
   * - MSB step over its ideal, the array's share of the top-plate capacitance
     - at least 0.937
     - 0.94544
     -  
     - ff_hot temp=-40.0 vdd=1.9
     - 0.94544
     - 0.94544
     - met on the schematic
   * - equivalent time constant of the MSB step, from the UP[8] edge to 0.5 LSB
     - at most 0.3
     - 0.12263
     - ns
     - ff_hot temp=-40.0 vdd=1.9
     - 0.12263
     - 0.12263
     - met on the schematic
   * - array share of the top-plate capacitance with the drawn comparator clocked as in the converter
     - at least 0.937
     - 0.95313
     -  
     - ff_hot temp=-40.0 vdd=1.9
     - 0.95313
     - 0.95313
     - met on the schematic

3. ff, 85 C, 1.7 V
==================

Command: ``signoff sim signoff/satvo.toml comparator_delay trim trim_settle bootstrap switch cdac model --corner ff_hot -j 2 --out build/crossings/2 --at temp=85 --at vdd=1.7``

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
     - 1.4313
     - ns
     - ff_hot temp=85.0 vcm=0.8 vdd=1.7
     - 1.2391
     - 1.4313
     - met
   * - largest input-referred step of the trim DAC
     - at most 1.2
     - 0.94937
     - mV
     - ff_hot temp=85.0 vcm=1.0 vdd=1.7
     - 0.80868
     - 0.94937
     - met
   * - smaller of the two input-referred trim ranges about the mid code
     - at least 15
     - 24.955
     - mV
     - ff_hot temp=85.0 vcm=0.8 vdd=1.7
     - 24.955
     - 29.357
     - met
   * - SNDR near Nyquist on the model, parameters from block simulations at the same corner
     - at least 56
     - 60.951
     - dB
     - ff_hot temp=85.0 vdd=1.7
     - 60.951
     - 60.951
     - met on the schematic
   * - SNDR near Nyquist on the model, stretch goal
     - at least 58
     - 60.951
     - dB
     - ff_hot temp=85.0 vdd=1.7
     - 60.951
     - 60.951
     - met on the schematic (stretch)
   * - comparator decision time at 0.25 mV overdrive about its trip point
     - at most 2.5
     - 1.4849
     - ns
     - ff_hot temp=85.0 vcm=0.8 vdd=1.7
     - 1.2916
     - 1.4849
     - met
   * - routed capture window less the decision time at 0.25 mV, the window running from the fall of cmp_clk to the capture of cmp at the next edge
     - at least 0
     - 1.5282
     - ns
     - ff_hot temp=85.0 vcm=0.8 vdd=1.7
     - 1.5282
     - 1.7215
     - met
   * - least signed step of the trim DAC, over every code at tt and 0.9 V and both sides of each carry elsewhere
     - at least 0
     - 0.77429
     - mV
     - ff_hot temp=85.0 vcm=0.8 vdd=1.7
     - 0.77429
     - 0.91684
     - met
   * - lead of TRIM on the fall of cmp_clk that the flow's constraints hold, less the least lead at which the first decision after the search's changes from 0 to 32 and from 32 to 16 lies within the first_decision limit
     - at least 0
     - 0.1641
     - ns
     - ff_hot temp=85.0 vcm=1.0 vdd=1.7
     - 0.1641
     - 0.1875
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
     - 112.98
     - ohm
     - ff_hot temp=85.0 vdd=1.7
     - 112.98
     - 112.98
     - met on the schematic
   * - MSB step over its ideal, the array's share of the top-plate capacitance
     - at least 0.937
     - 0.94505
     -  
     - ff_hot temp=85.0 vdd=1.7
     - 0.94505
     - 0.94505
     - met on the schematic
   * - equivalent time constant of the MSB step, from the UP[8] edge to 0.5 LSB
     - at most 0.3
     - 0.14649
     - ns
     - ff_hot temp=85.0 vdd=1.7
     - 0.14649
     - 0.14649
     - met on the schematic
   * - array share of the top-plate capacitance with the drawn comparator clocked as in the converter
     - at least 0.937
     - 0.95339
     -  
     - ff_hot temp=85.0 vdd=1.7
     - 0.95339
     - 0.95339
     - met on the schematic

4. tt, -40 C, 1.7 V
===================

Command: ``signoff sim signoff/satvo.toml comparator_delay trim trim_settle bootstrap switch cdac model --corner tt -j 2 --out build/crossings/3 --at temp=-40 --at vdd=1.7``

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
     - 1.7671
     - ns
     - tt temp=-40.0 vcm=0.8 vdd=1.7
     - 1.5197
     - 1.7671
     - met
   * - largest input-referred step of the trim DAC
     - at most 1.2
     - 0.73536
     - mV
     - tt temp=-40.0 vcm=1.0 vdd=1.7
     - 0.57594
     - 0.73536
     - met
   * - smaller of the two input-referred trim ranges about the mid code
     - at least 15
     - 17.781
     - mV
     - tt temp=-40.0 vcm=0.8 vdd=1.7
     - 17.781
     - 22.766
     - met
   * - SNDR near Nyquist on the model, parameters from block simulations at the same corner
     - at least 56
     - 61.111
     - dB
     - tt temp=-40.0 vdd=1.7
     - 61.111
     - 61.111
     - met on the schematic
   * - SNDR near Nyquist on the model, stretch goal
     - at least 58
     - 61.111
     - dB
     - tt temp=-40.0 vdd=1.7
     - 61.111
     - 61.111
     - met on the schematic (stretch)
   * - comparator decision time at 0.25 mV overdrive about its trip point
     - at most 2.5
     - 1.9032
     - ns
     - tt temp=-40.0 vcm=0.8 vdd=1.7
     - 1.6474
     - 1.9032
     - met
   * - routed capture window less the decision time at 0.25 mV, the window running from the fall of cmp_clk to the capture of cmp at the next edge
     - at least 0
     - 1.0469
     - ns
     - tt temp=-40.0 vcm=0.8 vdd=1.7
     - 1.0469
     - 1.3027
     - met
   * - least signed step of the trim DAC, over every code at tt and 0.9 V and both sides of each carry elsewhere
     - at least 0
     - 0.54657
     - mV
     - tt temp=-40.0 vcm=0.8 vdd=1.7
     - 0.54657
     - 0.70243
     - met
   * - lead of TRIM on the fall of cmp_clk that the flow's constraints hold, less the least lead at which the first decision after the search's changes from 0 to 32 and from 32 to 16 lies within the first_decision limit
     - at least 0
     - 0.1162
     - ns
     - tt temp=-40.0 vcm=1.0 vdd=1.7
     - 0.1162
     - 0.1455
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
     - 89.758
     - ohm
     - tt temp=-40.0 vdd=1.7
     - 89.758
     - 89.758
     - met on the schematic
   * - MSB step over its ideal, the array's share of the top-plate capacitance
     - at least 0.937
     - 0.95795
     -  
     - tt temp=-40.0 vdd=1.7
     - 0.95795
     - 0.95795
     - met on the schematic
   * - equivalent time constant of the MSB step, from the UP[8] edge to 0.5 LSB
     - at most 0.3
     - 0.17348
     - ns
     - tt temp=-40.0 vdd=1.7
     - 0.17348
     - 0.17348
     - met on the schematic
   * - array share of the top-plate capacitance with the drawn comparator clocked as in the converter
     - at least 0.937
     - 0.96186
     -  
     - tt temp=-40.0 vdd=1.7
     - 0.96186
     - 0.96186
     - met on the schematic

5. ss transistors with low resistors and capacitors, -40 C, 1.7 V
=================================================================

Command: ``signoff sim build/crossings/passives.toml bootstrap switch cdac model --corner ss_cold_passive_low -j 2 --out build/crossings/4``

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
     - 60.936
     - dB
     - ss_cold_passive_low
     - 60.936
     - 60.936
     - met on the schematic
   * - SNDR near Nyquist on the model, stretch goal
     - at least 58
     - 60.936
     - dB
     - ss_cold_passive_low
     - 60.936
     - 60.936
     - met on the schematic (stretch)
   * - largest voltage across any terminal pair, bulk included, of a 1.8 V device in the sampling switch
     - at most 1.98
     - 1.7696
     - V
     - ss_cold_passive_low vcm=1.0
     - 1.7695
     - 1.7696
     - met on the schematic
   * - on-resistance of the sampling switch, larger of VIN = 0.2 V and 1.6 V
     - at most 150
     - 115.51
     - ohm
     - ss_cold_passive_low
     - 115.51
     - 115.51
     - met on the schematic
   * - MSB step over its ideal, the array's share of the top-plate capacitance
     - at least 0.937
     - 0.94385
     -  
     - ss_cold_passive_low
     - 0.94385
     - 0.94385
     - met on the schematic
   * - equivalent time constant of the MSB step, from the UP[8] edge to 0.5 LSB
     - at most 0.3
     - 0.19372
     - ns
     - ss_cold_passive_low
     - 0.19372
     - 0.19372
     - met on the schematic
   * - array share of the top-plate capacitance with the drawn comparator clocked as in the converter
     - at least 0.937
     - 0.94892
     -  
     - ss_cold_passive_low
     - 0.94892
     - 0.94892
     - met on the schematic

6. ff transistors with high resistors and capacitors, 85 C, 1.9 V
=================================================================

Command: ``signoff sim build/crossings/passives.toml bootstrap switch cdac model --corner ff_hot_passive_high -j 2 --out build/crossings/5``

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
     - 61.038
     - dB
     - ff_hot_passive_high
     - 61.038
     - 61.038
     - met on the schematic
   * - SNDR near Nyquist on the model, stretch goal
     - at least 58
     - 61.038
     - dB
     - ff_hot_passive_high
     - 61.038
     - 61.038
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
     - 83.844
     - ohm
     - ff_hot_passive_high
     - 83.844
     - 83.844
     - met on the schematic
   * - MSB step over its ideal, the array's share of the top-plate capacitance
     - at least 0.937
     - 0.96782
     -  
     - ff_hot_passive_high
     - 0.96782
     - 0.96782
     - met on the schematic
   * - equivalent time constant of the MSB step, from the UP[8] edge to 0.5 LSB
     - at most 0.3
     - 0.15432
     - ns
     - ff_hot_passive_high
     - 0.15432
     - 0.15432
     - met on the schematic
   * - array share of the top-plate capacitance with the drawn comparator clocked as in the converter
     - at least 0.937
     - 0.97234
     -  
     - ff_hot_passive_high
     - 0.97234
     - 0.97234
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
     - 0.61335
     - LSB
     - tt vcm=0.8
     - 0.61335
     - 0.61335
     - met on the schematic
   * - worst error of eight DC inputs after calibration, gain error divided out
     - at most 2
     - 0.61335
     - LSB
     - tt vcm=0.8
     - 0.61335
     - 0.61335
     - met on the schematic
   * - gain error of the eight DC inputs (reported)
     - no limit
     - 3.9299
     - %
     - tt vcm=0.8
     - 3.9299
     - 3.9299
     - measured on the schematic (stretch)
   * - analog supply current at 10 MS/s, reference and logic excluded
     - at most 150
     - 74.168
     - uA
     - tt vcm=0.8
     - 74.168
     - 74.168
     - met on the schematic
   * - reference charge per conversion (reported)
     - no limit
     - 1.5002
     - pC
     - tt vcm=0.8
     - 1.5002
     - 1.5002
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
     - 0.8372
     - LSB
     - tt vcm=0.8 sample 2
     - 0.5947
     - 0.8372
     - met on the schematic
   * - magnitude of the offset term of a gain and offset fit to the eight DC codes after calibration, over mismatch samples
     - at most 1
     - 0.5
     - LSB
     - tt vcm=0.8 sample 1
     - 0.125
     - 0.5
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
     - 0.5947
     - LSB
     - tt vcm=1.0
     - 0.5947
     - 0.5947
     - met on the schematic
   * - worst error of eight DC inputs after calibration, gain error divided out
     - at most 2
     - 0.5947
     - LSB
     - tt vcm=1.0
     - 0.5947
     - 0.5947
     - met on the schematic
   * - gain error of the eight DC inputs (reported)
     - no limit
     - 3.9018
     - %
     - tt vcm=1.0
     - 3.9018
     - 3.9018
     - measured on the schematic (stretch)
   * - analog supply current at 10 MS/s, reference and logic excluded
     - at most 150
     - 78.143
     - uA
     - tt vcm=1.0
     - 78.143
     - 78.143
     - met on the schematic
   * - reference charge per conversion (reported)
     - no limit
     - 1.4996
     - pC
     - tt vcm=1.0
     - 1.4996
     - 1.4996
     - measured on the schematic (stretch)
   * - largest difference between model and transistor codes of the eight DC inputs
     - at most 1
     - 0
     - LSB
     - tt vcm=1.0
     - 0
     - 0
     - met on the schematic
   * - worst error of eight DC inputs after calibration over mismatch samples, offset left in, gain error divided out
     - at most 2
     - 0.8372
     - LSB
     - tt vcm=1.0 sample 2
     - 0.5947
     - 0.8372
     - met on the schematic
   * - magnitude of the offset term of a gain and offset fit to the eight DC codes after calibration, over mismatch samples
     - at most 1
     - 0.5
     - LSB
     - tt vcm=1.0 sample 1
     - 0.125
     - 0.5
     - met on the schematic
   * - trim code found by the controller in the converter against the calibration bench's sign search on the comparator alone, both without mismatch
     - at most 1
     - 0
     -  
     - tt vcm=1.0
     - 0
     - 0
     - met on the schematic

