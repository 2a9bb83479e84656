.. ============================================================================
.. design_review.rst : plan faults and the runs that cover them
.. ============================================================================

=====================
Satvo design review
=====================

1. Findings
===========

The converter plan was reviewed by reading and hand arithmetic before design work started. Each fault below
was shown with a failing case, fixed in the plan, and is covered by a bench of ``signoff/satvo.toml`` or
listed as open in ``signoff/pending``. No limit was eased.

The table gives each finding with its severity, the fix, and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Top-plate parasitic shrinks the span to 1.2 V times alpha, so a +1.15 V input leaves a 4 LSB residue
     - high
     - Full scale is 1.2 V times alpha, alpha at least 0.937 at every corner, DC inputs within 1.05 V, model tone 0.5 dB below its corner's full scale
     - converter (dc_error_lsb, gain_error_pct), cdac (alpha), model (sndr_db, alpha)
   * - R2
     - Late decisions bias the trim search by a step at ss_cold
     - high
     - Decision at 0.25 mV within 2.5 ns at ss_cold; calibration bench clocked at 160 MHz reading the SR latch at the capture edge; converter trim code checked against the calibration bench
     - comparator_delay (decision_time_250uv_ns), calibration (residual_offset_mv), converter (trim_code)
   * - R3
     - Clock to DAC driver takes 1.15 ns at the slow Liberty corner, so the bit cycle does not close
     - high
     - Budget of 1.15 ns, tau at most 0.30 ns with cap-high units, bridges carry the Liberty clock-to-output of the corner
     - converter at ss_cold (dc_error_lsb), cdac (tau_ns), flow (setup_slack_ns with the output delays)
   * - R4
     - A comparator at the 3 ns limit is late for every residue under about 4 LSB
     - high
     - Design for 2.3 ns at 1 mV and 2.5 ns at 0.25 mV at ss_cold
     - comparator_delay, converter at ss_cold
   * - R5
     - Code 32 sits half a step past the trim zero, so +1 mV is not 1 mV of overdrive
     - medium
     - Bisect the trip point first, then apply trip plus and minus 1 mV and 0.25 mV
     - comparator_delay
   * - R6
     - The noise operating point is not a DC solution of the enabled preamplifier
     - medium
     - Outputs held at the latch's firing level, S_i and gm from .noise, T_int from a transient of the same deck
     - comparator_noise
   * - R7
     - Preamplifier wired to pin CLK integrates during the DAC half
     - medium
     - The comparator's clock buffer inverts pin CLK, decision time from the falling edge
     - converter (dc_error_lsb), comparator_delay
   * - R8
     - Common mode of 0.8 and 1.0 V never simulated
     - medium
     - Decision-time and trim rows at 0.8, 0.9 and 1.0 V, switch budgeted from 0.2 to 1.6 V
     - comparator_delay and trim at each common mode; bootstrap at each common mode
   * - R9
     - Bootstrapped gate stresses 1.8 V devices at ff_hot, and an uncharged bootstrap capacitor leaves the first sample open
     - medium
     - No terminal pair of a 1.8 V device beyond 1.98 V, 5 V devices where needed, reset holds SAMPLE, SHORT, UP and DN low
     - bootstrap (worst_stress_v), controller (reset_unknowns, and the self-checking bench's check that SAMPLE, SHORT, UP and DN stay low in reset)
   * - R10
     - Trim DNL at the final code exceeds the residual budget
     - medium
     - Trim step held at or below 1.0 mV, local step at the final code reported
     - trim (step_mv), calibration (final_step_mv). The kit's mismatch model does not vary the capacitance of the MOS trim units, so the unit mismatch of this case is not simulated

2. Second review
================

A second reading of the plan and the specification gave four more cases. They are listed below with the
same columns.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Clock tree, flip-flop, steering gate and output buffer take 1.8 ns at the slow corner, leaving 3.7 tau for the MSB
     - high
     - Output bridges carry the routed clock-to-output delays of each corner, and the comparator is clocked from cmp_clk, a leaf of the controller's clock tree
     - converter at ss_cold with the routed bridges and the comparator clocked from cmp_clk, flow (setup_slack_ns, hold_slack_ns)
   * - S2
     - A trim bit 4 of 17 units hides a 1.5 mV step at the carries 15 to 16 and 47 to 48, outside the codes measured
     - medium
     - The trim bench bisects both sides of every carry into bits 2 to 5 as well as codes 0, 31, 32, 33 and 63
     - trim (step_mv)
   * - S3
     - Layout wiring on the latch nodes cuts the trim range below 15 mV while the trim rows pass on the schematic
     - medium
     - Trim, calibration and noise benches run on the extracted comparator at the same corners and limits once it is drawn
     - trim, calibration, comparator_noise and comparator_delay on the extracted comparator
   * - S4
     - A trim code found at one input common mode is wrong at another
     - medium
     - Calibration trims at 0.8 V and measures at 1.0 V, and the reverse; users apply the working common mode before reset release
     - calibration (residual_offset_cm_mv)

3. Review of the first cut
==========================

The first whole converter was read again with its netlists, benches, controller and bridges, and two short
comparator runs were made. Five more cases were found. They are listed below with the same columns.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - The converter never showed calibration removing an offset, and three mismatch samples found trim codes 5
       and 6 above the code without mismatch
     - high
     - The converter also runs over mismatch samples at tt, with the offset left in the error, and prints its
       trim code and the offset term of a gain and offset fit. The shift was traced to the draw itself on the
       schematic comparator: its trip point at code 32, bisected inside the converter's own netlist and draw,
       was -2.06, -4.38 and -2.94 mV for seeds 1 to 3, and the search ended on the highest code whose trip point lies below
       zero in each. Over 90 seeds the converter's comparator gave a mean trip point of -0.05 mV and a sigma of
       3.6 mV at code 32, so three high samples in a row come about once in 30. A controller slip that leaves the
       trim code at 32 is planted; it failed the offset row at sample 3 (1.63 LSB), whose search finds code 27
       when the controller is sound, and now fails the controller bench, which shows it in a second (design
       failures, entry 63)
     - converter (conversion_mismatch, conversion_offset over three samples at tt), fault trim_stuck_mid
       (controller bench)
   * - R12
     - The comparator's output was the SR latch itself, and a 20 fF route moved the decision at 0.25 mV past
       2.5 ns at ss_cold
     - high
     - An inverter drives each output from the opposite latch node. Every comparator bench and the converter load
       both outputs with 20 fF, and the decision is timed on both outputs for both senses, the slowest reported
     - comparator_delay (both overdrives, both outputs), calibration, converter
   * - R13
     - UP and DN were combinational from three registers, and the bridges timed ss_cold at a 1.76 V library with
       one gate level
     - medium
     - Each corner is timed at a Liberty corner whose supply is at or below its own (ss_n40C_1v60 at ss_cold).
       With every gate level of the synthesised controller the slowest DN path took 2.88 ns at ss_cold and the
       DC error there rose to 5.2 LSB, so UP and DN now leave registers that take pin cmp through their enable
       multiplexer at the edge that ends their bit's cycle. The bridges carry that multiplexer and the setup on
       pin cmp. The bridges now carry the routed delays
     - converter at ss_cold (dc_error_lsb), controller (failures), flow (setup_slack_ns with the output delays)
   * - R14
     - The trim bench saw 16 of 63 transitions and took steps unsigned
     - medium
     - The trim bench finds the trip point of every code at tt and 0.9 V, and at the other points both sides
       of every carry into bits 2 to 5 and of the carries into bit 1 at both ends and about the middle, 27 of
       the 63 steps. A project row holds the least signed step at zero or above
     - trim (step_mv, least_step_mv, row trim_monotonic)
   * - R15
     - A pending reason said that the kit's mismatch leaves the capacitance of a MOS trim unit unchanged
     - low
     - The models that the benches include vary each device's threshold by a draw scaled with
       1/sqrt(l*w*mult) (their oxide-thickness term is commented out), and a threshold shift moves the charge
       that a trim unit switches. On the schematic the units of a bit were one device with mult and shared one
       draw. The extracted comparator holds each unit as its own device, so every unit takes its own draw
     - calibration on the extracted comparator (residual_offset_mv, final_step_mv over 16 samples)

The second plan review's case 3 is covered now that the comparator is drawn. Its delay, noise, trim,
calibration and converter benches run on the extraction at the corners and limits of the schematic rows, and
``signoff/comparator.toml`` holds the decision time on the drawn block alone.

4. Review of the model and the flow
===================================

The model, its block runs and the routed controller were read again against the converter that they stand
for. Two more cases were found. They are listed below with the same columns.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - The decision flip-flop takes pin cmp with no gate and the DAC registers take it behind their enable
       multiplexer, so at ss_100C_1v60 their capture times lie about 0.23 ns apart. A decision that arrives
       inside that window, later than the 2.5 ns that the flow constrains (a residue near 10 to 25 uV at
       ss_cold), is recorded in the code and applied to the DAC with opposite signs, and the code then errs by
       up to the weight of that bit
     - medium
     - Recording bits 9 to 1 from the DAC registers behind their multiplexer was tried twice and each time
       synthesis rebuilt the registers' input logic, so setup slack fell to -0.195 ns and -0.265 ns. Fixed in
       section 5 (R18)
     - flow (capture_error_lsb), see R18
   * - R17
     - The DAC bench holds the comparator still with a 10 fF input estimate and reads alpha 0.947 at ff_hot, but
       the converter's comparator resets as the switches open and the converter behaves as alpha 0.938, just
       above the 0.937 floor
     - medium
     - The model bench measures alpha on satvo_analog with the drawn comparator clocked as in the converter and
       SAMPLE delayed as the routed controller delays it. A project row holds that alpha at 0.937 or above
     - model (alpha, row converter_alpha)

5. Review of the first release
==============================

The whole release was read again and short runs of copies of its decks were made, and the repairs were then
reviewed in turn. The cases below carry the identifiers of those reviews, with the same columns.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - The decision flip-flop and the DAC registers took pin cmp about 0.23 ns apart, so a late decision could
       be recorded in the code one way and applied to the DAC the other, an error of nearly that bit's weight,
       while the model's capture window was typed and the bridges captured every register at one instant
     - high
     - Each DAC bit has one register, clocked through the library's clock gate enabled by the bit's pointer and
       cleared from register dac_on through its reset pin, which takes pin cmp on D, drives UP and holds the
       code's bit. DN is the NOR of that register and the bit's pending flag. Bit 0 and every trim trial come
       from the decision flip-flop alone. Pairs of UP and DN registers were tried first and left windows of
       0.1 to 0.2 ns between their setups (design failures, entry 51). The model takes the DAC registers' and
       the decision flip-flop's capture windows from the routed delays, and a gate-level sweep of the routed
       netlist with its SDF at ss_n40C_1v60, each register's setup applied, lands the decision of bit 9 and of
       bit 5, both senses, in 20 ps steps across the window
     - flow (capture_error_lsb, row capture_error; wrong_pulse_ns), fault split_capture, model (sndr_db with
       capture_dac_ns and capture_decision_ns)
   * - R19
     - The capture was not timed at ss_n40C_1v60, where the routed window was 2.397 ns against the 2.5 ns
       constrained, the comparator drove about 35 fF of pins where the benches loaded 20 fF, and TRIM settled
       0.39 ns before the comparator integrated
     - high
     - The flow closes setup and hold at ss_n40C_1v60, ss_100C_1v60 and ff_n40C_1v95 with the comparator's
       2.5 ns at each. The flow writes the routed capacitance of the cmp net into the delay table, a row fails
       a fresh route that moves it by more than 10 %, and every bench that holds the comparator loads both
       outputs with it. A row holds the 0.25 mV decision inside the routed window at ss_cold at each common
       mode. TRIM is constrained against the fall of cmp_clk
     - flow (setup_slack_ns, hold_slack_ns, trim_margin_ns, rows bridge_delays and cmp_load), comparator_delay
       (capture_margin_ns, row capture_margin)
   * - R20
     - Converter alpha at ff_hot held its floor only because the bridges timed a 1.9 V corner with a 1.65 V
       library, since the comparator reset while the switches opened
     - medium
     - The comparator's clock buffer is a NOR of CLK and SAMPLE, so it stays in reset while SAMPLE is high and
       makes no edge while the switches open. The bridges time ff_hot at ff_100C_1v95. The alpha gained was
       spent on a 72 um switch, which closes both corner-crossing misses (design failures, entries 45 to 47)
     - model (alpha, row converter_alpha), cdac (alpha), bootstrap (ron_ohm), corner crossings record
   * - R21
     - The trim step follows temperature and common mode while the offset it cancels does not
     - medium
     - Not fixed in this release. The cross-common-mode row stays listed with its three recorded attempts
     - calibration (residual_offset_cm_mv, tt), listed in ``signoff/pending``
   * - R22
     - A change of RUNLEN16 in the middle of a trial wrapped the trim counters
     - low
     - The controller registers RUNLEN16 in the first calibration cycle, and three testbench scenarios flip
       the pin in the middle of a trial
     - controller (failures)
   * - R25
     - The constraints let the capture pass whatever the route did, and a gate in the clock tree to hold the
       comparator would cost about 0.3 ns
     - high
     - The comparator's 2.5 ns is constrained at every corner, the multiplexer is off the capture path (R18),
       and the hold is built into the comparator's own clock buffer (R20)
     - flow (setup_slack_ns), comparator_delay (capture_margin_ns)
   * - R27
     - CI summed about 200 CPU-minutes, and a restarted transient for each bisection round was taken to be
       most of it
     - medium
     - A bisection kept in one running transient was measured and not adopted, because the trip point moves
       by up to 73 uV with the previous decision (design failures, entry 48). The trim bench starts each
       code's search from the step that the last code predicts, the delay bench's trip search evaluates for
       6 ns in place of 20 ns, the calibration bisections start from guessed brackets, the converter's
       reference search stops after the sign search, and the switch's resistance runs take 100 ps steps.
       ``.ci/run`` prints the CPU time of each configuration and of itself. The remaining cost is taken up by
       R32
     - the CPU times that ``.ci/run`` prints
   * - R28
     - The flow loaded every output with a flat 20 fF while the DAC and trim inputs differ
     - low
     - The pins bench simulates each satvo_analog input that the controller drives at every corner, and
       ``flow/loads.tcl`` holds the largest, with a route estimate of 10 fF until the top level is drawn. A
       row fails the bench when a pin exceeds its load in the flow by more than 10 %. The DAC's first stage
       is unchanged in this release
     - pins (pin_load_ratio, row pin_loads), flow (setup_slack_ns)

6. Review of the capture repair
===============================

The repair of section 5 was reviewed in turn, with the gate-level sweep, a schematic DAC deck at ss, -40 C,
1.7 V and a clean-clone CI on a slower machine. The cases below carry the identifiers of that review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R29
     - DN8 to DN0 pulse high for 0.34 to 0.46 ns on bits decided one, because each pending flag falls ahead of
       its bit's gated register, and a 0.34 ns pulse on the MSB draws 0.689 pC from VREF for that step
     - high
     - Each bit's DN flag is a set flip-flop beside its register on the bit's gated clock, cleared with it,
       and DN is their NOR, so UP and DN launch from one edge. The register's path into DN, which only ends a
       wrong-sense overlap, is timed against the flag's in place of the DAC budget, and the input inverters
       of DAC bits 8 and 7 are cut so that every DAC pin loads about 12 fF (design failures, entry 64)
     - flow (wrong_pulse_ns at three corners, row wrong_sense_pulse; dn_overlap at three corners), fault
       dn_flag_ungated
   * - R30
     - The widest pulse that the sweep prints is the reset at time zero, and the 1.4 ns pulse at the clear
       that the datasheet describes does not reach a pin
     - medium
     - The sweep watches every UP and DN pin from CAL_DONE on, prints every pulse with its bit, conversion and
       clock edge, and ``satvo/interface.py`` judges each against its bit's code; nothing is cut. The
       datasheet's sentence was removed
     - flow (wrong_pulse_ns), tests of ``satvo/interface.py``
   * - R31
     - The comparator benches leave out the route estimate that the pins bench adds, no data check holds
       SAMPLE's fall after cmp_clk's rise, the clear's asynchronous arcs are not timed, and the README table
       came from a failed run
     - low
     - The route estimate is set once in ``benches/top_route.inc`` and added to both comparator outputs in
       every bench; SAMPLE's minimum output delay is referred to cmp_clk and its margin printed at the fast
       corner; recovery, removal and the code register's hold against the clear are printed at the three
       corners; the sweep writes its SDF with the constraints and reads its slow value; the flow
       configuration's comment is corrected; the README table, datasheet and curves come from one CI run
       (entry 65)
     - comparator_delay (capture_margin), flow (sample_margin_fast_ns, recovery, removal and clear hold
       slacks)
   * - R32
     - A clean-clone CI on a slower 8-core machine ran the converter at ss_cold past its 20-minute time-out, so
       three rows gave no value and the trim_stuck_mid fault went uncaught, after 1 h 51 min and 415
       CPU-minutes for the converter's sign-off
     - high
     - Every bench gives its time-out, signoff's default of 30 minutes, at least five times its longest run
       in CI, and CI prints each bench's longest run beside it. The trim bench takes every code at tt and 0.9 V and the carries elsewhere, and
       places its searches from the latch split, as the calibration bench does (design failures, entries 54
       and 55). The converter takes 20 ps steps, the block runs and the switch and stress benches take less,
       and both configurations run at once (entries 56 to 62). The planted stuck trim fails the controller
       bench in place of three converter samples (entry 63)
     - the CPU times and longest runs that ``.ci/run`` prints

7. Trim timing
==============

One more case was found on the extracted comparator with each trim change at its routed time.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R33
     - Runs of one keep a first decision taken 0.74 ns after TRIM changes (ss_n40C_1v60), 2.12 mV off at
       ss_cold
     - high
     - 2 um preamplifier reset, TRIM from its register, constraint from the measured lead (entry 68)
     - calibration (first_decision), trim_settle, flow

8. Runs
=======

Every finding above was checked again in the CI run of commit 7cfe0bf (``.ci/run`` on a clean clone, which
ran ``signoff run`` on ``signoff/satvo.toml`` and ``signoff/comparator.toml``). The table gives the figure
that each finding's bench printed in that run, worst over its corners, common modes and samples. Comparator
figures are from its extraction, the switch and DAC are schematics, and SNDR is the model's.

.. list-table::
   :header-rows: 1
   :widths: 8 62 30

   * - ID
     - Figure in the CI run of commit 7cfe0bf
     - Status
   * - R1
     - gain error 3.70 % to 6.63 %, DC error at most 1.12 LSB, converter alpha at least 0.9376, SNDR at least 60.94 dB
     - met
   * - R2
     - decision at 0.25 mV at most 2.33 ns, residual offset at most 0.96 mV over 48 samples, trim code error 0
     - met
   * - R3
     - DC error at ss_cold 0.55 LSB, DAC tau at most 0.166 ns, flow setup slack +0.015 ns
     - met
   * - R4
     - decision at 1 mV at most 2.10 ns (ss_cold, 0.8 V), DC error at ss_cold 0.55 LSB
     - met
   * - R5
     - decision times taken about the bisected trip point at every corner and common mode
     - met
   * - R6
     - noise estimate at most 0.209 mV rms
     - met
   * - R7
     - DC error at most 1.12 LSB at every corner
     - met
   * - R8
     - decision time, trim and switch stress at 0.8, 0.9 and 1.0 V, stress at most 1.956 V
     - met
   * - R9
     - switch stress at most 1.956 V (ff_hot, 1.0 V), no unknown output after reset
     - met
   * - R10
     - trim step at most 1.059 mV, final step at most 0.929 mV
     - met
   * - S1
     - DC error at ss_cold 0.55 LSB with routed bridges, flow setup and hold slack +0.015 ns and +0.177 ns
     - met
   * - S2
     - trim step at most 1.059 mV over every code
     - met
   * - S3
     - trim range at least 16.14 mV on the extraction
     - met
   * - S4
     - offset after a trim at the other common mode 1.69 mV at tt sample 14
     - missed, pending
   * - R11
     - DC error over three samples at most 1.12 LSB, offset term at most 0.375 LSB; fault trim_stuck_mid caught at 1.5 LSB
     - met
   * - R12
     - decision times on both outputs with 20 fF loads, as R2 and R4
     - met
   * - R13
     - DC error at ss_cold 0.55 LSB, no controller check failed, flow setup slack +0.015 ns
     - met
   * - R14
     - least signed trim step 0.504 mV
     - met
   * - R15
     - residual offset at most 0.96 mV and final step at most 0.929 mV, each trim unit with its own draw
     - met
   * - R16
     - no bench holds the case
     - open, pending (capture_window)
   * - R17
     - converter alpha 0.9376 at ff_hot, 0.9502 at tt, 0.9649 at ss_cold
     - met

The planted faults were caught in the same run: crossed DAC bits 6 and 7 (DC error 75.5 LSB), bit 6 typed as
23 units (model SNDR 26.8 dB), the stale trim decision (170 failed checks), the trim register stuck at code
32 (offset term 1.5 LSB at sample 3), and, in the comparator's configuration, the crossed input finger (LVS).

The findings of section 5 were checked in the CI run of commit 04c3f3d (``.ci/run`` on a clean clone). The
table below gives the figure of each, worst over its corners, common modes and samples. That run ended
SIGNOFF FAIL on the planted DAC weight slip alone (the model bench stopped at ss_cold rather than failing
its SNDR row, and the model now reads the array's unit count from the netlist); every row was met or listed.

.. list-table::
   :header-rows: 1
   :widths: 8 62 30

   * - ID
     - Figure in the CI run of commit 04c3f3d
     - Status
   * - R18
     - largest code error of late decisions on the routed netlist 1 LSB over 404 points (gate level,
       ss_n40C_1v60), fault split_capture caught at 511 LSB, model SNDR 60.97 to 61.12 dB with the routed
       capture windows, widest DN pulse 1.43 ns (at the clear)
     - met
   * - R19
     - setup slack +0.090 ns and hold slack +0.083 ns, worst of three corners; routed cmp load 40.1 fF, moved
       0 %; capture margin of the 0.25 mV decision at least 0.285 ns (ss_cold, 0.8 V); trim margin 0.509 ns
     - met
   * - R20
     - converter alpha 0.9550 (ff_hot) to 0.9697 (ss_cold), DAC alpha at least 0.9451, switch resistance at
       most 104.5 ohm. At the crossings, runs outside CI before the last controller changes gave 141.6 ohm at
       ss, 85 C, 1.7 V and alpha 0.9537 at ff, 85 C, 1.7 V
     - met
   * - R21
     - offset after a trim at the other common mode 1.57 mV at tt sample 13
     - missed, pending
   * - R22
     - no controller check failed, with RUNLEN16 flipped in the middle of a trial in three scenarios
     - met
   * - R25
     - as R19, with the comparator's 2.5 ns constrained at every corner
     - met
   * - R27
     - satvo sign-off 9242 s user and 95 s system CPU, 33.0 min wall; comparator sign-off 287 s CPU, 1.0 min
       wall, against the aims of 30 min and 150 CPU-minutes for the whole script
     - missed, pending
   * - R28
     - largest ratio of a pin's simulated load to its load in the flow 1.0003
     - met

The planted faults of that run were caught except the DAC weight slip: the stale trim decision (190 failed
checks), the split capture (511 LSB), the crossed DAC bits 6 and 7 (DC error 73.9 LSB) and the trim register
stuck at code 32 (offset term 2.125 LSB at sample 1), and, in the comparator's configuration, the crossed
input finger (LVS).

The findings of section 6 and the repairs of R14 and R27 were checked in the CI run of commit 9b81895
(``.ci/run`` on a clean clone with an empty HOME), which ended SIGNOFF PASS for the comparator and SIGNOFF
OPEN with only listed rows for the converter. The table below gives the figure of each.

.. list-table::
   :header-rows: 1
   :widths: 8 62 30

   * - ID
     - Figure in the CI run of commit 9b81895
     - Status
   * - R14
     - least signed trim step 0.494 mV (ss_cold, 0.8 V) over every code at tt and 0.9 V and the carry codes
       elsewhere, largest step 1.059 mV
     - met
   * - R27
     - see R32
     - met
   * - R29
     - not measured as a row; the gate-level sweep printed a widest DN pulse of 1.425 ns
     - open
   * - R30
     - not repaired
     - open
   * - R31
     - not repaired
     - open
   * - R32
     - 23.0 min of wall time and 97.8 CPU-minutes for the whole script on 8 cores (converter's sign-off
       22.5 min and 93.8 CPU-minutes, comparator's 1.2 min and 3.5 CPU-minutes, run at once). A second run
       with the same benches, at commit d13aa89, took 25.8 min and 109.6 CPU-minutes, its longest runs
       406.1 s for the converter (ss_cold), 194.0 s for the flow and 119.1 s for the pins bench, each at least
       4.4 times within its 30-minute time-out
     - time-outs met; CPU and wall aims missed in the second run, pending (ci_time)

The planted faults were caught in the same run: the stale trim decision (190 failed checks), the split
capture (511 LSB), the mis-sized DAC bit (model SNDR 26.3 dB), the crossed DAC bits 6 and 7 (DC error
73.9 LSB) and the trim register stuck at code 32 (offset term 2.125 LSB at sample 1), and, in the
comparator's configuration, the crossed input finger (LVS).

The repairs of R29 to R31 and the CI time of R32 were checked in the CI run of commit 73fc497 (``.ci/run`` on
a clean clone with an empty HOME), which ended SIGNOFF PASS for the comparator and SIGNOFF OPEN with only
listed rows for the converter.

.. list-table::
   :header-rows: 1
   :widths: 8 62 30

   * - ID
     - Figure in the CI run of commit 73fc497
     - Status
   * - R11
     - DC error over three samples at most 0.837 LSB, offset term at most 0.5 LSB; the planted stuck trim
       fails the controller bench with 253 failed checks
     - met
   * - R29
     - no wrong-sense pulse at any UP or DN pin from CAL_DONE on in the gate-level sweep at ss_100C_1v60,
       ss_n40C_1v60 and ff_n40C_1v95 (row wrong_sense_pulse, 0 ns against 0.05 ns); overlap of the flag's and
       the register's paths at DN 0.071 ns at the slow corners and 0.006 ns at the fast one (routed timing,
       50 % points); setup slack +0.0065 ns, hold slack +0.116 ns; fault dn_flag_ungated caught at 0.299 ns;
       reference charge per conversion 1.501 pC at tt, 1.890 pC at ss_cold, 1.174 pC at ff_hot, supply
       current 76.2 uA at tt
     - met
   * - R30
     - every pulse of the sweep judged against its bit's code at three corners, none cut; the 1.4 ns event at
       time zero is no longer counted
     - met
   * - R31
     - capture margin at ss_cold 0.2785 ns with the route estimate on both comparator outputs (0.8 V); SAMPLE
       margin after cmp_clk 0.181 ns at ff_n40C_1v95; recovery slack at least 3.41 ns, removal slack at least
       0.160 ns and the code register's hold against the clear at least 0.761 ns over the three corners
     - met
   * - R32
     - 17.7 min of wall time and 99.8 CPU-minutes for the whole script on 8 cores (converter's sign-off
       17.2 min and 94.9 CPU-minutes, comparator's 1.5 min and 4.4 CPU-minutes, run at once); longest runs
       357.6 s for the converter (tt), 238.0 s for the flow under the planted split capture and 84.7 s for the
       pins bench, each at least 5.0 times within its 30-minute time-out. The first run of the repaired
       controller, commit 2352f93, took 122 CPU-minutes before the planted split capture stopped the flow
       bench (design failures, entry 67), and earlier runs of one set of benches differed by up to 31 %
     - met, with 0.2 % of the CPU aim to spare; a later run, of commit 0914f1c, took 15.0 min and
       85.7 CPU-minutes

The planted faults were caught in the same run: the stale trim decision (190 failed checks), the split
capture (512 LSB), the mis-sized DAC bit (model SNDR 26.3 dB), the crossed DAC bits 6 and 7 (DC error
73.9 LSB), the trim register stuck at code 32 (253 failed checks of the controller bench) and the DN flags on
the ungated clock (0.299 ns wrong-sense pulses), and, in the comparator's configuration, the crossed input
finger (LVS).
