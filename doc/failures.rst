.. ============================================================================
.. failures.rst : design failures met and their fixes
.. ============================================================================

=======================
Satvo design failures
=======================

Each failure met while the converter was designed is kept here with its cause and its fix, in the order met.
Figures name the bench, corner and netlist kind that showed them.
