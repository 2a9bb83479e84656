.. ============================================================================
.. failures.rst : design failures met and their fixes
.. ============================================================================

=======================
Satvo design failures
=======================

Each failure met while the converter was designed is kept here with its cause and its fix, in the order met.
Figures name the bench, corner and netlist kind that showed them.

1. Calibration short too slow at ss_cold
========================================

The first whole-converter run at ss_cold (schematic, ``signoff sim signoff/satvo.toml converter --corner
ss_cold``) found trim code 7 where the comparator without mismatch needs 31 or 32, and the DC error was
6.3 LSB. The waveform showed the top plates still 110 mV apart 12 ns after SHORT closed, because the short
switch starts from the sampled input (up to 1.05 V apart) and settles with a time constant near 4 ns at
the slow corner, while the first trial was decided 2.5 ns after SHORT closed. The controller now holds
SHORT for two cycles with the trim code at zero before the first trial, and the short switch was made
stronger so that it settles within that window.
