.. ============================================================================
.. failures.rst : design failures met and their fixes
.. ============================================================================

=======================
Satvo design failures
=======================

Each failure met while the converter was designed is kept here with its cause and its fix, in the order met.
Figures name the bench, corner and netlist kind that showed them.

1. Multi-finger transistors stopped ngspice
===========================================

Comparator devices first drawn with ``nf`` above one stopped ngspice with a fatal model check (negative
mobility), because the model bin is chosen from the total width while each finger is sized at 0.42 um. Unit
devices repeated with ``mult`` replaced them.

2. Trim units not multiplied
============================

A first trim netlist set ``m`` inside a wrapper subcircuit, and ngspice gave one unit per bit instead of 2^k,
which showed as a 3 mV trip offset at code 32 in the trim bench (schematic, tt). The kit devices are now
placed directly in ``trimdac`` with ``mult`` of 2^k.

3. Regular-threshold input pair starved at ss_cold
==================================================

With regular-threshold input devices the preamplifier pair was barely on at ss_cold and 0.8 V common mode, so
the trim step grew to about 29 mV and the trip point moved (trim bench, schematic). The pair is now a low-
threshold device.

4. Input pair in strong inversion
=================================

A strong tail put the pair in strong inversion, with I/gm near 0.4 V, and the trim step came out near 5 mV at
tt (trim bench, schematic). A wide pair in weak to moderate inversion brought I/gm to 40 to 60 mV.

5. Shared trim drivers
======================

Minimum drivers on every trim bit let the driver nodes of the larger bits move during integration, so the MSB
was worth 31.2 units and the step from code 31 to 32 was 0.13 mV against 0.7 mV on average (trim bench,
schematic, tt). Each driver is now sized with its bit.

6. Trim step spread over corners
================================

The trim step varied by a factor of 2.2 from ss_cold at 0.8 V to ff_hot at 1.0 V (trim bench, schematic). A
longer pair (0.3 um) and a smaller tail brought the spread to 1.77 (0.55 to 0.98 mV).

7. SR latch metastable at the operating point
=============================================

The SR latch settled mid-rail in the operating point and biased the first decision by 0.5 mV, putting the trim
zero at -0.53 mV. The comparator benches now start the latch from a set state with ``.ic``, as a real latch
leaves power-up in one state.

8. MSB settling at ss_cold
==========================

With a 20 um pull-up the MSB half on the N side took 1.81 ns to settle (tau 0.29 ns) at ss_cold in the cdac
bench (schematic), because the PMOS pull-up from VREF has only 1.2 V of gate drive. The pull-up doubled to
0.32 um a unit and the MSB buffers grew, giving 1.03 ns (tau 0.166 ns).

9. Bootstrap capacitor drained every cycle
==========================================

When SAMPLE fell, the gate of the boost PMOS floated low and the gate discharge drained the boost capacitor
through it, so its top collapsed to 0.9 V every cycle, the switch drew 46 uA and its bottom undershot to -0.5
V (bootstrap bench, schematic, tt). A 5 V PMOS now pulls that gate to VDD as soon as SAMPLE falls, and the
turn-off signal runs one inverter ahead of the gate discharge. The switch draws 6.5 uA.

10. Undershoot on the bootstrap discharge switch
================================================

The remaining undershoot of the boost capacitor's bottom plate put 1.99 V on a 1.8 V discharge switch at
ff_hot (bootstrap bench, schematic). That switch is now a 5 V device.

11. Slow switch turn-on and a wrong capacitance window
======================================================

At the start of sampling the turn-on pull-down fought the pull-up on the gate node, so the boost was slow at
ss_cold, and the cdac bench read 2.04 pF because its window opened before the top plate settled. The pull-down
widened to 4 um, the pull-up shrank to 0.42 um, and the window moved to 31 to 50 ns, which reads 1.788 pF at
cap-high.

12. Alpha at ff_hot
===================

An 80 um sampling switch gave alpha of 0.942 at ff_hot (cdac bench, schematic) against 0.937 needed, leaving
no room for the calibration short. The switch shrank to 64 um (115 ohm at ss_cold), giving 0.947.

13. SAMPLE buffer overshoot
===========================

With 50 ps SAMPLE edges the Miller overshoot of the SAMPLE inverters reached 1.980 V at ff_hot (bootstrap
bench, schematic). A minimum input inverter ahead of a larger stage brought it to 1.956 V. Non-overlap NOR
gates were tried and removed, because they left a node floating that undershot to -0.12 V and put 2.02 V on a
1.8 V device.

14. Wide cosimulation vector hung ngspice
=========================================

A single 38-bit output vector on the cosimulated controller made ngspice hang with no error. The wrapper now
has two output vectors, since the Icarus interface carries at most 32 bits a port.

15. Cosimulation image not found in silence
===========================================

ngspice lowers the case of a path in ``sim_args``, and when Icarus then finds no image the outputs stay frozen
with no error, so only failed measures show it. Benches link the image under a lower-case name in their run
folder.

16. XSPICE default delays
=========================

The d_cosim instance and every bridge default to 1 ns delays and edges. Each is set explicitly, and the output
bridges carry the Liberty clock-to-output of the corner.

17. Calibration short too slow at ss_cold
=========================================

The first whole-converter run at ss_cold (schematic, ``signoff sim signoff/satvo.toml converter --corner
ss_cold``) found trim code 7 where the comparator without mismatch needs 31 or 32, and the DC error was
6.3 LSB. The waveform showed the top plates still 110 mV apart 12 ns after SHORT closed, because the short
switch starts from the sampled input (up to 1.05 V apart) and settles with a time constant near 4 ns at
the slow corner, while the first trial was decided 2.5 ns after SHORT closed. The controller now holds
SHORT for six cycles with the trim code at zero before the first trial, which is ten time constants. The
short switch stayed at 3 um, because a wider gate loads the top plates and alpha at ff_hot has only 0.010
of margin.

18. Unbuffered comparator output
================================

The NOR SR latch drove the capture flip-flop's route directly, and a 20 fF load instead of 3 fF moved the
decision at 0.25 mV past 2.5 ns at ss_cold and 0.8 V. An inverter (1 um NMOS, 2 um PMOS) now drives each
output from the opposite latch node, so an output rises one gate after the first latch node falls. With 20 fF
on both outputs the comparator_delay bench (schematic, ss_cold, 0.8 V, both outputs timed) gave 2.24 ns at
1 mV and 2.43 ns at 0.25 mV.

19. Input pair in narrow fingers
================================

Splitting the 16 um preamplifier input devices into fingers for a common-centroid layout slowed the
comparator, because narrower devices take another model bin. Eight fingers of 2 um gave 2.54 ns at 0.25 mV
and four of 4 um gave 2.48 ns (comparator_delay, schematic, ss_cold, 0.8 V). Four fingers of 4 um were kept,
and the preamplifier tail widened from 1.5 um to 2 um, which gave 2.05 ns at 1 mV and 2.24 ns at 0.25 mV. The
largest trim step rose from 0.98 mV to 1.05 mV (trim bench, schematic, ff_hot, 1.0 V), inside the 1.2 mV limit.

20. Channel-routed latch too slow
=================================

The first drawn comparator joined every logic gate input through a metal3 link across its row pair, which put
12.4 fF of wiring on XP and XN, 11 fF on QP and QN and 21 fF on PP and PN. Its decision at 0.25 mV took
3.69 ns (comparator_delay on the extraction, ss_cold, 0.8 V). The latch, SR latch, output and clock buffers
were redrawn as one row of columns in the manner of a standard cell, with the cross-coupled pairs at the
axis, which brought XP and XN to 3.5 fF and QP and QN to 4.0 fF and the decision to 2.97 ns.

21. Generator gate contacts on both sides
=========================================

The kit's generator alternates the gate contacts of a multi-finger 0.15 um device between its two sides, and
the contacts broke the first-metal spacing rule in Magic's DRC. The trim drivers of bits 4 and 5 are drawn as
separate single-finger devices of 1.68 um, and the schematic repeats them with ``mult``.

22. Drawn comparator slow and short of trim range
=================================================

On its extraction the comparator took 2.70 ns at 1 mV and 2.97 ns at 0.25 mV (comparator_delay, ss_cold,
0.8 V), and the trim range fell to 13.4 mV with a 0.43 mV step (trim bench, same corner), because 20 fF of
wiring on each of PP and PN diluted the trim units and slowed the integration. Widths scaled in a copy of the
extracted netlist showed where the time went: a doubled preamplifier tail gave 2.54 ns, and wider latch,
cross-coupled and NOR devices on top of it 2.22 ns. The preamplifier tail grew to 2 x 2 um, the latch input
pair to 3 um, its tail to 2 x 3 um, the cross-coupled devices to 1.5 um, the NOR gates to 1.9 um and
0.64 um, and the trim units from 0.42 um to 0.47 um wide. The extraction then gave 2.10 ns and 2.33 ns at
ss_cold and 0.8 V, a range of 16.1 mV with a 0.52 mV step there, and a largest step of 1.06 mV at ff_hot and
1.0 V. A trim unit 0.17 um long was tried first and broke the diffusion spacing of the unit array.

23. Input steps on clock edges stopped ngspice
==============================================

With each DC input changing exactly on a clock edge, the bridges' events fell on the same round times and
ngspice stopped with a timestep too small at ss_cold (converter bench). The converter bench now moves each
input a quarter cycle after the edge.

24. Combinational UP and DN too late at the slow corner
=======================================================

Once the bridges carried every gate level of the synthesised controller at ss_n40C_1v60, the slowest DN path
(dfrtp_1, nor2b_1, nand2b_1, a21boi_0, nor2b_1 and buf_2) reached its pin 2.88 ns after the clock edge, so
the DAC was still settling while the comparator integrated, and the worst DC error at ss_cold was 5.2 LSB
(converter bench, schematic comparator). UP and DN now leave registers that take pin cmp, through their enable
multiplexer, at the edge that ends their bit's cycle, which gives 1.09 ns from clock to pin at that corner.

25. DAC capacitor mismatch scaled as one unit
=============================================

The DAC's MIM capacitors were netlisted with ``m`` alone, and the kit scales a MIM capacitor's mismatch by
``mult``, so a capacitor of 128 units took the relative mismatch of a single unit. The instances now carry
``mult`` equal to their unit count as well.

26. Common-mode residual on the drawn comparator
================================================

On the extraction two of the 16 samples at tt missed the 1.5 mV row on the offset after a trim at one end of
the common-mode range measured at the other (1.69 mV at sample 14 and 1.65 mV at sample 12, calibration
bench). The samples at ss_cold and ff_hot, which the row does not judge, reached 2.94 mV and 1.98 mV. Two
effects add up. A sign search ends up to one local step below zero (0.75 mV to 0.93 mV at tt), and the
preamplifier pair's own mismatch, which dominates the offset (sigma 4.2 mV before trim), is fixed at the input
while the trim step grows by 23 % from 0.8 V to 1.0 V at tt and 31 % at ss_cold, because the triode tail
passes more current at a higher common mode and moves the pair towards moderate inversion. Three changes
were tried on the extracted netlist with scaled widths, each against the four worst samples at tt:

* input pair 1.5 times wider, trim units 1.3 times and cross-coupled devices 1.33 times wider: decision at
  0.25 mV 2.29 ns, step at ss_cold and 0.8 V 0.52 mV, residual still 1.67 mV;
* the same with the preamplifier tail at 0.75 times: residual 1.18 mV, but the decision took 2.47 ns before
  any added wiring, against the 2.5 ns row;
* input pair twice as wide with trim units 1.4 times wider: residual 1.03 mV and decision 2.29 ns, but the
  range fell to about 15.3 mV at ss_cold, and the pair's gate load would take alpha at ff_hot below 0.937,
  where the converter's gain error of 6.57 % already implies 0.938.

None meets every row, so the drawn design was kept and the row stays pending with its best figure (1.69 mV).
A tail current that does not follow the common mode, or a trim that ends half a step from its last code, is
the candidate fix.

27. Controller testbench read its stimulus as unknown
=====================================================

The testbench around the model read each scenario with ``$fscanf`` called as an argument of another task, and
Icarus 13 dropped its writes to automatic variables, so the run flag read as x and every check failed. A
five-line testbench showed the same. The figures now land in module variables.

28. Model's tracking lagged by a fixed delay
============================================

The first sampling model integrated the switch's RC with a forward step and left an 11 uV lag at the end of
tracking. Tracking is now solved exactly for an input that is linear over each step.

29. Model sampled the next DC level
===================================

DC inputs were tracked over windows that ended exactly on a period boundary, so rounding picked the following
level. Sampling instants now lie at mid-period.

30. Alpha read without the comparator's reset
=============================================

The first alpha deck of the model bench held the comparator static and read 0.963 at tt, while the converter
behaved as 0.950 (gain error 5.23 %), so the model's codes lay 6 LSB from the transistors' at 1.05 V. The
comparator's reset at the clock edge that ends sampling moves charge onto the top plates while the switches
are still opening (a SAMPLE fall 0.25 ns later gave 0.955, 1.5 ns later 0.962). The deck now clocks the
comparator as the converter does, with SAMPLE delayed as the bridges delay it, and reads the top-plate
difference before and after the bits switch, both in the reset phase.

31. Noise deck probed a node that the extraction renames
========================================================

The model bench reused the comparator noise deck, whose probe ``v(xdut.x1.en)`` does not exist in the
extracted comparator, because signoff renames inner probes only in its own decks. The model bench renames the
probe when the netlist's comparator is flat.

32. Model agreement moved with the model's noise
================================================

With comparator noise on, the model's sign search ended at code 32 at ff_hot where the transistors found 33,
whose trip point lies only 0.16 mV below zero, and kT/C noise moved one DC code at tt. The transient has no
noise, so the agreement run converts with neither.

33. Setup on cmp missed by 0.72 ns
==================================

The first routed controller missed setup from pin cmp to the UP and DN registers by 0.72 ns at ss_100C_1v60.
A port buffer and a repair buffer sat on cmp (about 0.47 ns), and the port buffering had put a delay cell
(clkdlybuf4s15_1) on cmp_clk as its weakest buffer. The flow now keeps cmp unbuffered, buffers ports with
buf_2, and gives the cmp_clk buffer the cell of the clock tree's leaves.

34. DAC outputs over their clock-to-pin budget
==============================================

With a port buffer after each register, UP, DN, SAMPLE and SHORT reached their pins 0.09 ns after the
1.05 ns budget at ss_100C_1v60 with the derate (flip-flop about 0.86 ns, buffer about 0.28 ns). The port
buffers are removed after placement, so the registers drive the pins (0.96 ns). Larger flip-flops were slower.

35. Timing repair stopped on the protected cmp net
==================================================

repair_timing stopped with ODB-0373 when its pin-swap and cloning moves touched the net of pin cmp, which is
kept free of buffers. Pin swapping and gate cloning are switched off.

36. Buffer removal deleted every buffer
=======================================

remove_buffers given a Tcl list as one argument removed all 77 buffers of the design. The names are now
expanded, and their count is checked first.

37. Setup closed just below zero
================================

The flow ended at -0.0009 ns setup from cmp to up[0]. A setup margin of 0.05 ns in the repair gives +0.015 ns.

38. Comparator clock off the balanced tree
==========================================

The clock tree builder does not treat an output port as a sink, so it drove cmp_clk from a separate
two-buffer branch reached earlier than the registers, and the latency balancer added nothing. After the tree
is built, the flow moves that buffer onto the net of the decision flip-flop's leaf buffer, gives it the leaf
cell, and deletes the branch left without a load. At ss_n40C_1v60 cmp_clk now rises 0.86 ns after the clk
pin, within the registers' clock arrivals, and the bridges carry each corner's own figure.

39. Converter alpha below its floor at ff_hot
=============================================

The model bench measures alpha on satvo_analog with the comparator clocked as in the converter. With the
routed controller delays, SAMPLE fell 0.42 ns after the comparator's reset began at ff_hot, and alpha read
0.9366 against the 0.937 floor (the DAC bench, with the comparator held still, read 0.947). The sampling
switch was narrowed from 64 um to 56 um, which cuts its 29 fF on the top plate by about 4 fF. Alpha at ff_hot
is now 0.9376, and the switch's resistance at ss_cold and 1.6 V rose from 115 ohm to 128 ohm, inside 150 ohm.

40. Switch resistance and alpha pull apart at the crossings
===========================================================

The corner crossings (outside CI) found the sampling switch at 175 ohm at ss, 85 C, 1.7 V, against the
150 ohm budget, and the converter's alpha at 0.934 at ff, 85 C, 1.7 V, against the 0.937 floor. The 64 um
switch would have given about 153 ohm and 0.933. A wider switch lowers alpha, and a narrower one raises the
resistance, so the switch alone cannot meet both. The model, which takes the measured resistance table and
alpha, gives 61.1 dB and 61.0 dB of SNDR at these crossings, and full scale at 0.934 still spans the 1.05 V
inputs. Both cases are listed as open. A smaller comparator input or a lower-capacitance calibration short
would give alpha the margin to widen the switch.

41. Clock gate subtrees pushed the registers' clock late
========================================================


With the DAC registers clocked through clock gates, the tree builder gave each gate two buffer levels for its
two registers and balanced the rest of the tree with two delay buffers. The registers' clock arrival at
ss_n40C_1v60 rose by about 0.44 ns, the derates grew with it, and the DAC registers were still clocked
0.23 ns ahead of cmp_clk: setup from cmp to up[4] was -0.15 ns and the DN outputs missed by 0.50 ns. The tree is now
built from pin clk alone (CTS_ARGS with -clk_nets clk), so that each gate drives its registers directly.

42. Set flip-flops too slow for the DN budget
=============================================

The DN register is set by the clear, and the library's set flip-flops rise slowly from the clock:
dfstp_1 takes 1.42 ns into 20 fF at ss_n40C_1v60 (dfsbp_1 1.58 ns at Q_N, dfbbp_1 1.05 to 1.07 ns), against
0.84 ns for dfrtp_1. Through its inverter DN fell 1.45 ns after its register's clock, past the 1.05 ns
budget. That edge never occurs: each DAC register takes cmp at one gated edge between clears, so UP and DN
only rise at a clock edge and only fall through the clear. The constraints declare the clocked falls of UP
and DN false, and the bridges time those falls from the clear register through the asynchronous pins.

43. Clock gates on a branch of their own
========================================

Built from pin clk alone, the tree put the nine clock gates on a two-buffer branch that reached them 0.15 ns
ahead of the registers' leaves at ss_n40C_1v60, and setup from cmp to the UP registers was -0.020 ns. After
the tree is built, the flow moves each gate onto the net that feeds the leaf buffers, where it stands in for
a leaf, and removes the branch left without a load. Setup from cmp at ss_n40C_1v60 is now +0.115 ns and the
worst DAC output +0.053 ns.

44. Comparator clock ahead of the shifted bridge clock
======================================================

With the DAC registers behind their clock gates, cmp may reach them up to 0.81 ns after the edge at the clk
pin at ss, so the bridges delay the cosimulated clock by that much less their setup. At ff_100C_1v95 cmp_clk
then rose only 0.04 ns after the delayed clock, short of the 0.06 ns that an output stage behind it needs,
and the table was refused. The bridges now take cmp_clk from the clk pin, since it is the clock itself.

45. Clock NOR slower than the inverter it replaced
==================================================


The comparator's clock buffer became a NOR of CLK and SAMPLE, so that the comparator stays in reset while the
switches sample and open. With its stacked PMOS at 3.4 um, twice the 1.68 um of the old inverter, CK rose more
slowly under its larger drain and wiring load, and at ss_cold the latch clock fell 25 ps and the
preamplifier enable rose 24 ps later than before. With 45 fF on each output the decision at 0.25 mV went from
2.395 ns to 2.418 ns (comparator_delay on the extraction, 0.8 V), past the routed capture window of 2.397 ns.
The stacked PMOS are now 5 um, which gives the old edge times, and the latch row was made taller to hold them.
The output inverters, whose 1 um NMOS pulled an output down about 120 ps after the 2 um PMOS pulled the other
up, are now 1.5 um on both sides. The bench now gives 2.350 ns, a capture margin of 0.047 ns.

46. Comparator hold alone leaves the switch over its budget at the crossing
===========================================================================

With the comparator held in reset while SAMPLE is high, the converter's alpha (model bench, schematic switch
and DAC, extracted comparator) rose at ff_hot from 0.9376 to 0.9558, and at the crossing ff, 85 C, 1.7 V from
0.934 to 0.9550, so that miss of entry 40 closed. The 56 um switch still read 175.4 ohm at ss, 85 C, 1.7 V
(bootstrap bench), against 150 ohm.

47. Sampling switch widened to 72 um
====================================

The alpha gained from the hold was spent on the switch, widened to 72 um (nine fingers of 8 um). At ss, 85 C,
1.7 V it reads 141.6 ohm, and the converter's alpha at ff, 85 C, 1.7 V is 0.9537. At the sign-off corners the
switch reads 92.3, 104.4 and 87.7 ohm (tt, ss_cold, ff_hot), the worst stress is 1.956 V at ff_hot, the
model's alpha is 0.9627, 0.9697 and 0.9550, and the DAC bench's alpha is 0.9578, 0.9671 and 0.9451. At the
crossings ff, -40 C, 1.9 V and ss transistors with low passives the model's alpha is 0.9534 and 0.9491, and
the stress at the first is 1.960 V. Both misses of entry 40 are closed by these runs, and the corner crossings
record is older than this change.

48. Bisection in one running transient
======================================

The trip-point bisections were to run as one transient, the clock running on and the input altered during
reset, in place of a new operating point and transient each round. On the extracted comparator a running cycle
of 3.025 ns reset and 4.9 ns evaluation cost 0.57 s at tt and 0.67 s at ss_cold, against 0.84 s and 0.82 s for
a restarted round of the trim bench, because the 20 ps steps and not the operating point take most of the time.
The running clock also showed that the trip point follows the previous decision. At code 20 it lies 73 uV
lower after a low decision than after a high one at tt, and 59 uV lower at ss_cold, so a running bisection
ended up to that far off depending on its path. A low preset cycle after each high decision removed the
dependence (within 5 uV of a restarted search with a low first cycle) but took 1.54 cycles a round, 13 % more
CPU than a restarted round at tt and 26 % more at ss_cold. The benches keep one restarted evaluation a round,
and save their time with guessed first brackets of the same resolution and shorter idle evaluations.

A clock that keeps running also moves the trip points about 1.6 % towards zero from those of a single
evaluation after the operating point (code 0 at tt, -26.71 mV against -27.15 mV), because the reset lasts
3 ns rather than indefinitely.

49. Larger time steps in the converter and switch benches
=========================================================

The converter bench with a 20 ps step limit in place of 10 ps gave the same eight codes, trim code and
calibration time at tt, its transient taking 40 % less CPU, with the supply current 0.015 % lower. At ss_cold
the cosimulated controller then reported a time reversal (a step rejected after Icarus had advanced), which
the bench takes as an error, and 30 ps and 50 ps did so at tt. The converter keeps its 10 ps limit. In the
bootstrap bench, 50 ps and 100 ps steps read 1.8575 V of worst stress against 1.8623 V at 10 ps (tt), missing
the peak, and 20 ps stopped with a timestep too small. Only its resistance runs take 100 ps steps, which move
the resistance by 0.004 ohm at tt and 0.07 ohm at ss_cold.

50. Time reversal in the cosimulation at ss_cold
================================================

With the new table, the converter at ss_cold stopped at 175.87 ns on d_cosim's time reversal message, during
the trim search: the analog solver rejected a step after Icarus had moved past it. The table then passed a
rising cmp to Icarus 10 ps after its mid-supply crossing, which is likely inside the comparator's slow
output edge near the trip point (the waveform was not saved). Every bridge stage is now at least 50 ps long,
so that an input reaches Icarus after its edge has passed, and the same run ends with a DC error of
0.546 LSB.

51. Two registers for one decision
==================================

The first controller with clock-gated DAC registers gave each DAC bit an UP register of the reset type and a
DN register of the set type, both taking pin cmp. At ss_n40C_1v60 the set flip-flop takes a falling D 0.11 ns
later than the reset one (setup 0.29 ns against 0.41 ns), and the gate-level sweep of late decisions, with
each register's setup applied, gave codes 256 LSB off (half the MSB) for decisions between 2.76 and 2.84 ns
after cmp_clk fell: only one register of the pair took the decision, so the bit stayed at mid while the code
recorded it. A DN register of the reset type on the comparator's other output (pin cmpn), whose edges cross
within 5 ps of those of OUTP, did no better, because it takes a falling D whenever UP takes a rising one, and
the reset flip-flop's setup is 0.16 ns for a rising D and 0.41 ns for a falling one. The codes were then
256 LSB off over 0.2 ns. Each DAC bit now has one register, which drives UP and holds the code's bit, and DN
is the NOR of that register and the bit's pending flag. The sweep then errs by at most 1 LSB.

52. Late decisions at the clock pin in the first gate-level sweep
=================================================================

Icarus applies no timing check, so in the first gate-level sweep every register took its data at its clock
pin, and the pair of entry 51 passed. It also dropped, without a message, the SDF wire delays from the
controller's input ports, so a setup added to those wires changed nothing. Each register's setup from the SDF
is now a delay in the netlist ahead of its data pin.

53. DN one gate behind the DAC budget
=====================================

With DN the NOR of the DAC register and a flag on the gated clock, DN reached its pin 0.18 ns after the
1.05 ns clock-to-DAC budget at ss_n40C_1v60 (flag clk-to-Q 0.78 ns, nor2b 0.37 ns). Keeping the flag inverted
and set when cleared (a NOR in place of the nor2b) left -0.038 ns, and the strongest NOR with a dfstp_2 flag
-0.021 ns. The flags take no decision, so they now run on the ungated clock, tapped ahead of the leaf buffers,
and fall about one leaf buffer earlier. The DAC register never falls at a clock edge, so its path into DN is
declared false.

54. Trim bench over its share of CI time
========================================

The trim bench bisected all 64 codes at nine points, 332 restarted evaluations and about 290 s of CPU a point
on the extracted comparator, 43 CPU-minutes in all. It now takes every code at tt and 0.9 V only, and 40 codes
at the other points (both sides of every carry into bits 2 to 5, of the carries into bit 1 at both ends and
about the middle, and codes 0, 31, 32, 33 and 63). Run on the old trip points, those 27 adjacent pairs give the
same largest and least step as all 63 at every point. From code 1 on, each search is placed from the split of
the latch nodes as their common mode rises through 0.4 VDD, which is linear in the input within 0.1 mV of the
trip point, so a code takes 2.0 to 2.3 evaluations in place of about 5.3. The nine points took 12.7
CPU-minutes, every trip point within 7.6 uV and every figure within 0.0062 mV of the bisection (trim bench,
extraction, one run of each point through ``signoff sim``).

Each evaluation now stops once the latch has regenerated (outp above 0.9 VDD for a one, the latch node xn
above 0.9 VDD for a zero), and its decision is the last point of outp. Every trip point at tt 0.9 V, ss_cold
0.8 V and ff_hot 1.0 V was the same as with the full 5.1 ns, and the nine points took 6.9 CPU-minutes.

Three other readings were tried and dropped. Setting the input with ``alter`` and no reset took about a fifth
less CPU a run, but moved the split of a run 2 uV above the trip point by the equivalent of 0.85 uV (code 32,
tt, 0.9 V). The split read as the preamplifier's common mode crosses 0.2 VDD put its zero up to 0.85 mV from
the trip point at ss_cold, and as the latch's crosses 0.3 VDD up to 0.18 mV at ff_hot.

55. Calibration bench over its share of CI time
===============================================

A calibration sample took about 51 s of CPU (53 bisection rounds and three sign searches of 39 ns), 40
CPU-minutes over the 48 samples. Each trip-point search keeps its old bracket and cell size but runs only the
cell edges next to an estimate, a secant through two rounds of the growth of the latch split between the
instants at which the faster round's split reaches 0.1 V and 0.2 V. It stops when one cell is left between a
low and a high decision, which is the cell that the bisection ended in, so every figure and trim code is the
same as before (12 samples at three corners, and all 16 at ss_cold). A round now sets its inputs and code with
``alter`` and stops once the latch has regenerated, and the sign searches end at their sixth capture edge. A
search takes about 4.2 rounds in place of 8.8, and a sample 19 s at tt and ff_hot and 22 s at ss_cold.
The old sign searches also saved every node, because ``delete all`` clears the save list; the deck saves again
after it.

Four placements were tried and dropped: the split where the latch's common mode crosses 0.5 V, whose zero lay
-0.65 to +0.26 mV from the trip point because the latch's own offset acts later; the growth of the split over a
fixed 50 to 150 ps after that crossing, 32 uV off at ss_cold and 1.0 V, where regeneration is 3.7 times
slower; a logarithmic regeneration model fitted to two rounds, off by 10 to 25 % of their spacing; and
bisecting whenever the open cells had not halved in two rounds, which took up to 17 rounds at ss_cold.

56. Decision-time bench search
==============================

The decision-time bench bisected its trip point in 15 rounds of 13.25 ns at 10 ps steps from 40 mV either side
of zero. It now starts from 5 mV either side in 12 rounds, the same 2.4 uV resolution, and takes 20 ps steps
in the search, whose decision is read 6 ns into evaluation. At ss_cold and 0.8 V the 20 ps search found the
same trip point, -0.355 mV, and the same decision times, and the six runs at ss_cold and ff_hot gave the
committed figures (2.1141 ns and 2.3419 ns at ss_cold and 0.8 V, a capture margin of 0.2845 ns). A run takes
about 21 s of CPU in place of about 40 s.

57. Step limits of the DAC and pins benches
===========================================

The DAC bench at 10 ps steps in place of 5 ps moved tau and the settling time by at most 0.04 % and alpha not
at all at the three corners, and takes half the CPU (22 s against 42 s at ss_cold), so it takes 10 ps. The pins
bench at 20 ps moved a pin's charge by up to 0.7 % and at 50 ps by up to 2.2 % (tt), so it keeps 10 ps.

58. Converter step limit after the 50 ps bridge stages
======================================================

Once every bridge stage was at least 50 ps long (entry 50), the converter bench at a 20 ps step limit gave the
same eight codes and trim code as at 10 ps at tt, ss_cold and ff_hot and on two mismatch samples at tt, with
cal_done 5 ps earlier, the supply current within 0.033 % and the reference charge within 0.031 %, and no
message from d_cosim. Its transient took 39 % less CPU, so the converter now takes 20 ps. At 30 ps the run at
tt passed, but at ss_cold d_cosim stopped on a time reversal at 141.6 ns, during the trim search. A corner run
of the converter, with its reference search and block runs, now takes about 300 s of CPU in place of 560 s.

Dropping the conversion that follows calibration gave the same codes at tt and 9 % less CPU, but the supply
current rose by 0.19 % and the reference charge fell by 0.15 %, because that conversion is the first after
calibration and not in steady state. It is kept. The KLU solver gave the same figures and 1 % to 12 % less
CPU, within the spread of repeated runs, and the default solver is kept.

59. Block runs of the model
===========================

The block runs that feed the model (model bench, and the converter's model agreement) took 80 s to 95 s of
CPU at each corner. The trip searches of the trim and decision-time decks now start from narrower brackets on
the grid of the original search, placed from the three corners' trip points and from the step found at code
31, so that they evaluate a subset of the same inputs and end on the same bracket, and a search that ends at an
edge runs the original bracket again. The alpha run samples only the three-bit step (bits 8, 7 and 6) and ends
at its last read, which takes it from about 45 s of CPU to 16 s. Its alpha moved by -0.00021 at tt, -0.00012 at ss_cold and -0.00042 at
ff_hot from the four-frame run, whose first pair, the MSB alone, was only printed, and the noiseless model
converted the eight DC inputs to the same codes at all three corners with either alpha. The converter leaves
out the noise run, because its model converts without noise.

60. Sampling switch bench split
===============================

The bootstrap bench ran its 500 ns stress transient and its two resistance runs at every one of its twelve
points, although the stress row takes the nine points at three common modes and the resistance row the three
corners. The resistance is now the switch bench, the model's switch deck at 0.2 V and 1.6 V, which gives the
same figures (92.36 ohm, 104.49 ohm and 87.68 ohm), and the model's deck now takes the bench's step limit of
100 ps. The stress transient ends 19 ns after the third sampling window, in which the input's second peak
lies, in place of after the fifth. The worst stress and the turn-on time are the same at all nine points, and
the unjudged supply figure, now over two windows in place of four, moved by at most 0.4 %. The nine stress
runs take 4.1 CPU-minutes in place of 6.5.

61. Sign searches of the converter's reference
==============================================

The converter compares its trim code with the calibration bench's sign search at the corner's common mode, but
the search also ran at 0.8 V and 1.0 V. With the code alone asked for, it runs once. A 20 ps step in the
calibration bench's sign searches gave the same codes and figures on all 48 samples, but only 3 % less CPU,
because the clock edges and not the step limit set the steps there, and it was not kept.

62. Order of the sign-off runs
==============================

Listing the converter, flow and trim benches first in the configuration did not change the order in which
signoff started the runs, which follows the rows of the locked limits file (the comparator's first, the
converter's after the calibration samples), so the configuration keeps the order of the circuit. CI now starts
both configurations at once, so that the drawn comparator's short configuration runs on the cores that the
converter's planted faults leave idle, and it prints each bench's longest run against its time-out.

The first reading of the longest runs counted each run from its command line, and gave 551 s for the second
converter sample of the stuck-trim fault, which took 279 s: signoff writes a run's folder when it queues the
run, one run ahead in a fault's sequence. A run now starts when its inputs are first read, where the file
system records that read.

63. Stuck-trim fault on the converter's three samples
======================================================

The planted trim register stuck at code 32 failed the converter's offset row, which runs over three mismatch
samples at tt, so signoff reran three whole-converter transients for it, one after another, at the end of the
sign-off: about 14 CPU-minutes and 14 minutes of wall time (279 s for its second sample in the CI run of
commit d13aa89, 335 s for one sample through ``signoff sim`` at tt on this machine today). The slip is in the
controller, and the controller's self-checking bench, which checks the trim code after every calibration
against the model's own search, fails it in about one second of CPU with 253 failed checks (the patch applied
to a copy of this commit, ``python3 -m satvo.controller``). The fault now fails that bench. The converter's
offset row over three samples stays in the sign-off; it failed the same slip at 2.125 LSB on sample 1 in the
CI run of commit d13aa89, and that catch is no longer rerun. In the CI run of commit 73fc497 all six planted
faults took 305 s of wall time, the stuck trim about one second of it.

64. DN launched from the bit's gated edge
=========================================

DN was the NOR of the bit's DAC register and a pending flag on the ungated clock, tapped ahead of the leaf
buffers, so the flag fell about one leaf buffer and one clock gate before the register rose, and DN pulsed for
0.34 to 0.46 ns on every bit decided one. The flag now sits beside the register on the bit's gated clock, a
set flip-flop cleared with it by dac_on, so that DN rises one NOR after the flag falls and falls one NOR after
the register rises on a one. Six flow runs found the sizes (routed timing at ss_n40C_1v60, each a full flow):

1. register dfrtp_2, flag dfstp_2, NOR nor2_4, clock gate dlclkp_1, DN loads of 18 fF (bit 8) and 14 fF
   (bit 7): DN's fall through the register 0.097 ns past the clock-to-DAC budget, and its rise through the
   flag 0.040 ns past it.
2. the input inverters of DAC bits 8 and 7 cut to 0.5/1.0 um, a quarter and a half of their second
   inverters, so that every UP and DN pin loads about 12 fF with the route estimate, and dlclkp_2: the flag's
   path 0.003 ns past the budget, the register's 0.058 ns. The DAC's MSB time constant rose from 0.166 ns to
   0.244 ns (DAC bench, schematic, ss_cold), within its 0.30 ns limit; with bit 8's input inverter at
   1.0/2.0 um it was 0.188 ns, at a 14 fF load.
3. dlclkp_1 driving both flip-flops: its slower edge left the flag's path 0.018 ns and the register's
   0.075 ns past the budget.
4. nor2_8 and the register's path into DN out of the budget, since only the end of a wrong-sense overlap takes
   it: the flag's path met the budget, but a buffer that timing-driven placement put between the register
   and the NOR's larger input delayed the register's side, and the gate-level sweep showed 0.34 ns pulses.
5. nor2_4 again: setup slack +0.0015 ns, but the same kind of buffer left 0.25 ns pulses.
6. placement buffers between a DAC register and the gates it feeds removed with the port buffers: setup
   slack +0.0065 ns, no wrong-sense pulse at any pin in the gate-level sweep at the three corners, and an
   overlap of the two paths at DN of 0.071 ns at ss_n40C_1v60 and ss_100C_1v60 and 0.006 ns at ff_n40C_1v95
   (routed timing without derates, between the 50 % points). The NOR's output takes 0.255 ns to rise, so it
   does not reach its full swing in that overlap, and the library cells of the gate-level sweep pass no pulse
   shorter than their delay.

Flags on the fastest flip-flops, which have no set pin (dfxtp), would have met the budget with room, but after
a reset entry they would hold DN high until their next clock edge, which the reset test forbids. Any DN whose
rise waits for the register's decision ends its overlap one gate after the register, about 1.1 ns after the
clock at ss_n40C_1v60, past the 1.05 ns budget, so the budget is not asked of that edge; the overlap itself
is printed at each corner.

65. Lesser repairs of the capture
=================================

The decision-time, trim, calibration, noise and converter benches and the model's alpha run loaded each
comparator output with the routed cmp net alone, while the pins bench added a 10 fF route estimate to every
other pin. The estimate is now set once, in ``benches/top_route.inc``, which the pins bench reads and every
bench that holds the comparator adds to the routed net on both outputs. At ss_cold and 0.8 V the decision at
0.25 mV then took 2.3797 ns in place of 2.3419 ns, and the capture margin in the new routed window is
0.2785 ns (decision-time bench, extraction, ``signoff sim`` at ss_cold).

The gate-level sweep took the middle of each SDF triple, which OpenSTA writes as the mean of the early and
late delays, from an SDF written without the constraints. It now writes the SDF with the flow's constraints
(output loads, input edges and derates, propagated clock) and takes the slow value, the late delay, both in
the setup delays that it carries ahead of each register and in every delay that Icarus reads. Its DN pulse
figure counted the first fall of DN from the unknown state at time zero as a 1.4 ns pulse; the sweep now
watches every UP and DN pin from CAL_DONE on, prints every pulse with its bit, conversion and clock edge, and
prints each conversion's code, and ``satvo/interface.py`` judges each pulse against the bit of that code and
fails a conversion whose bit no pulse applied.

The flow's slack runs left the asynchronous arcs off. They now also time the clear's recovery and removal at
every register and the code register's hold against the clear of the DAC registers at the edge at which both
happen, with the preset and clear arcs on, and print the slacks at the three corners. A minimum output delay
of SAMPLE referred to cmp_clk holds SAMPLE's fall after cmp_clk's rise, and the flow prints its margin at the
fast corner.

66. Time reversal with the new routed table
===========================================

With the bridge table of the repaired controller, the converter at ss_cold printed d_cosim's time reversal
message six times, first at 154.09 ns during the trim search and then once in the last cycle of every
conversion, each time with Icarus 4 to 9 ps ahead of the analog solver, and the bench takes the message as an
error. Truncated runs (160 ns to 300 ns, one corner each) traced it to the table alone: the old DAC input
inverters and the old comparator load gave it too, and the old table did not. Two placements of the
cosimulated clock were at fault:

- At ff_hot the shifted clock reached Icarus 2 ps after the mid-point of cmp_clk's edge at the pins (shift
  0.3882 ns against 0.3859 ns), inside the comparator's reset, where the analog solver rejected the step that
  ended on the clock's event: 50 messages in 300 ns. With the old table's cmp_clk figures it gave none. Shifts
  of 0.40, 0.42, 0.429, 0.44, 0.46 and 0.479 ns, after that edge, gave 181, 94, 34, 84, 142 and 108 messages and
  0.43 ns none, so no place after the edge is safe.
- At ss_cold the clock's fall reached Icarus 0.90 ns after the clk pin's, while the top plates still moved
  after the clear of the DAC registers, and the step that ended on it was rejected in every conversion. A
  fall 10 ps later gave no message and one 20 ps earlier gave two.

The margin of the shortest bridge stage, LEAST, is now 30 ps in place of 50 ps, so that the shifted clock
reaches Icarus ahead of cmp_clk's edge at every corner (0.8758, 0.4803 and 0.3582 ns against edges that start
at 0.9624, 0.5095 and 0.3609 ns), and the table generator refuses a table in which it does not. Pin cmp still reaches
Icarus at least 30 ps after its mid-supply crossing. With the clock's fall at the same shift, ss_cold still
met the message at 272.8 ns; with the fall 30 ps after the clk pin's it met it at 115.7 ns, where the trim
outputs switch next to the clock's fall; with the fall one LEAST after the shift (0.9058 ns at ss_cold, the one
fall delay of four tried there that gave no message) ff_hot met it twice, at 409.8 ns and 909.8 ns, inside
cmp_clk's falling edge. The fall now reaches Icarus one LEAST after the shift but one LEAST ahead of the start
of cmp_clk's falling edge, whichever is earlier (0.9058, 0.4992 and 0.3391 ns at ss_cold, tt and ff_hot).

67. Planted split capture stopped the flow bench
================================================

In the first CI run of the repaired controller (commit 2352f93), the planted split capture stopped the flow
bench before its sweep, so the fault counted as uncaught: with the code taken from the decision flip-flop no
path joins the clear to the code registers, and the new hold report found none. The report now gives the count
of such paths and the slack only where there is one. The same copy then stopped on the check that the shifted
clock reaches the controller ahead of cmp_clk's edge, which belongs to the table that the bridges take; it now
runs where the table is written and in the test of the committed table, and a fresh route that moves the
figures fails the drift row. The sweep's judge also stopped on a bit that the code recorded against the pulse
that drove it, which is the split capture itself; such a pulse now counts as one of the wrong sense. The copy
then gave a capture error of 512 LSB and a widest wrong-sense pulse of 56.6 ns.

68. Trim search kept a disturbed first decision
===============================================

With runs of one the trim search keeps the first decision taken with each new code. The trim units are MOS
capacitors on the preamplifier outputs, so a code change kicks both outputs apart, by about 0.5 V after the change
from 0 to 32 at ss_cold, and the reset PMOS of 1 um restored them with a time constant near 0.29 ns. TRIM left
a multiplexer behind the SAR register and was constrained only 0.10 ns ahead of the fall of cmp_clk, an
estimate, so at ss_n40C_1v60 a falling TRIM bit reached its pin 3.47 ns after the clk pin rose, 0.74 ns before
the comparator started to integrate. The calibration bench changed the trim code at the capture edge, which
gave it the whole reset, and the converter ran mismatch samples at tt alone, where TRIM led by 2 ns, so no
bench showed it. With each trim change at its routed time (calibration bench, extraction, ss_cold, 16
samples, ``signoff sim``), the first decision after the change from 32 to 16 tripped 3.77 mV to 4.31 mV away
from the settled trip point at code 16, and sample 7 ended its search at code 39 with 2.12 mV of residual
offset, against 1.5 mV.

The least lead at which the first decision after the search's changes from 0 to 32 and from 32 to 16 lies
within 0.05 mV of the settled trip point (trim_settle bench, extraction, no mismatch) was 1.92 ns to 2.02 ns at
ss_cold over 0.8 V to 1.0 V common mode, more than the 1.91 ns that the route below holds with the derates at
the slow corners, so a TRIM register alone would not have closed it. Three changes mend it:

- The reset PMOS are 2 um wide, which brings the need to 0.98 ns to 1.01 ns at ss_cold and 1.02 ns at ss,
  85 C, 1.7 V, the slowest reset of the corner crossings.
- The trim register takes each trial code with the SAR register and drives TRIM alone, so TRIM leaves a
  flip-flop. With only the constraint raised, the flow had left the multiplexer's select path 0.097 ns past
  it at ss_n40C_1v60.
- The constraint is the largest need, written into ``flow/trim_settle.tcl`` by ``make trim-settle``
  (1.03 ns), and a row holds it above the need at every corner and common mode.

The routed lead is now 2.04 ns at ss_n40C_1v60. The new route left DN8 7 ps past the clock-to-DAC budget with
the dlclkp_2 clock gates of entry 64, and dlclkp_4 gates, 9 ps faster and alike for the register and the flag,
gave a setup slack of +0.0133 ns. An intermediate route, with the multiplexer, moved the capture of cmp at the
fast library so that the cosimulated clock of entry 66 would have reached the controller 0.6 ps inside
cmp_clk's edge, and the table writer refused it; the committed route keeps 11 ps.

In the CI run of commit e0af8db the first decision lay within 5 uV of the settled trip point at every corner
and sample, and the residual offset within 1.06 mV (ff_hot sample 9, 0.93 mV before). The wider reset adds
capacitance on the latch nodes: the smallest trim range fell from 16.10 mV to 15.86 mV (ss_cold, 0.8 V,
limit 15 mV) and the largest step from 1.059 mV to 1.040 mV. The new route lowered the routed cmp load from
41.4 fF to 36.6 fF, and the capture margin of the 0.25 mV decision is 0.262 ns at ss_cold (0.279 ns before).
The overlap of the DN flag's and register's paths grew from 0.071 ns to 0.101 ns at ss_n40C_1v60 and to
0.094 ns at ss_100C_1v60, and the gate-level sweep still showed no wrong-sense pulse.
