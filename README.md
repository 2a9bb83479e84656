# Satvo

Satvo is a 10-bit, 10 MS/s fully differential SAR ADC IP on SKY130 at 1.8 V. It samples on the top plates of a
binary MIM capacitor DAC, resolves one bit in each 6.25 ns cycle of a 160 MHz clock with a dynamic integrating
preamplifier and a StrongARM latch, and nulls its own comparator offset at start-up by decision-probability
calibration of a 6-bit capacitive trim DAC on the latch nodes.

```
            VREF (1.2 V)          VDD        CLK 160 MHz       RST_N RUNLEN16
               |                   |             |                 |    |
 INP --[bootstrap]--+-- TOPP --+---|------[comparator]-- OUTP --[controller]--> DOUT[9:0]
                    |  [cdac]  |   |   preamp > latch   ^  |          |  |     DVALID, CAL_DONE
 INN --[bootstrap]--+-- TOPN --+   |   trimdac on latch |  TRIM[5:0] <-+  |
         ^ SAMPLE        ^ UP[8:0], DN[8:0], SHORT  <---|-----------------+
                                                        +-- cmp_clk, a branch of the controller's clock tree
```

## Results

<!-- results begin -->
The table below was written by `doc/readme_results.py` from `signoff run signoff/satvo.toml` on commit e0af8db, whose verdict was OPEN, at the corners named in each row. Transistor rows come from the comparator's extraction, and a status that reads on the schematic marks a bench that also holds a schematic block (the sampling switch and the DAC, so also the whole converter, whose comparator is still the extraction). SNDR rows are model figures, whose parameters come from block runs of the same kind at the same corner, and the flow rows come from the routed controller. Open rows are listed with their reasons in `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| comparator decision time at 1 mV overdrive about its trip point, extracted once drawn | at most 3 | 2.1501 | ns | ss_cold vcm=0.8 | 1.0724 | 2.1501 | met |
| input-referred comparator noise, an estimate from .noise of the preamplifier at its integration operating point | at most 0.8 | 0.21343 | mV rms | ss_cold | 0.16137 | 0.21343 | met |
| input-referred comparator noise, stretch goal | at most 0.5 | 0.21343 | mV rms | ss_cold | 0.16137 | 0.21343 | met (stretch) |
| largest input-referred step of the trim DAC | at most 1.2 | 1.0402 | mV | ff_hot vcm=1.0 | 0.51405 | 1.0402 | met |
| smaller of the two input-referred trim ranges about the mid code | at least 15 | 15.856 | mV | ss_cold vcm=0.8 | 15.856 | 32.133 | met |
| magnitude of comparator offset after calibration, transistors, over the mismatch run | at most 1.5 | 1.0596 | mV | ff_hot sample 9 | 0.014648 | 1.0596 | met |
| sigma of comparator offset before trim (reported) | no limit | 3.4408 | mV | tt, sigma of 16 samples | 3.4408 | 3.5119 | measured (stretch) |
| calibration time from reset release | at most 1000 | 721.88 | ns | tt | 721.88 | 721.88 | met |
| worst error of eight DC inputs after calibration, gain error divided out, typical corner | at most 2 | 0.5947 | LSB | tt | 0.5947 | 0.5947 | met on the schematic |
| worst error of eight DC inputs after calibration, gain error divided out | at most 2 | 0.78724 | LSB | ff_hot | 0.075757 | 0.78724 | met on the schematic |
| gain error of the eight DC inputs (reported) | no limit | 3.9018 | % | tt | 3.1214 | 4.8312 | measured on the schematic (stretch) |
| analog supply current at 10 MS/s, reference and logic excluded | at most 150 | 76.368 | uA | tt | 76.368 | 76.368 | met on the schematic |
| reference charge per conversion (reported) | no limit | 1.4998 | pC | tt | 1.1718 | 1.8889 | measured on the schematic (stretch) |
| SNDR near Nyquist on the model, parameters from block simulations at the same corner | at least 56 | 60.946 | dB | ff_hot | 60.946 | 61.121 | met on the schematic |
| SNDR near Nyquist on the model, stretch goal | at least 58 | 60.946 | dB | ff_hot | 60.946 | 61.121 | met on the schematic (stretch) |
| largest difference between model and transistor codes of the eight DC inputs | at most 1 | 1 | LSB | ff_hot | 0 | 1 | met on the schematic |
| failed checks of the controller's self-checking bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack of the routed controller, slow and fast corners | at least 0 | 0.0133 | ns | tt | 0.0133 | 0.0133 | met |
| worst hold slack of the routed controller, slow and fast corners | at least 0 | 0.116 | ns | tt | 0.116 | 0.116 | met |
| detailed-route violations of the controller | at most 0 | 0 |  | tt | 0 | 0 | met |
| comparator decision time at 0.25 mV overdrive about its trip point | at most 2.5 | 2.3767 | ns | ss_cold vcm=0.8 | 2.0994 | 2.3767 | met |
| routed capture window less the decision time at 0.25 mV, the window running from the fall of cmp_clk to the capture of cmp at the next edge | at least 0 | 0.2618 | ns | ss_cold vcm=0.8 | 0.2618 | 0.5391 | met |
| least signed step of the trim DAC, over every code at tt and 0.9 V and both sides of each carry elsewhere | at least 0 | 0.49107 | mV | ss_cold vcm=0.8 | 0.49107 | 1.0038 | met |
| lead of TRIM on the fall of cmp_clk that the flow's constraints hold, less the least lead at which the first decision after the search's changes from 0 to 32 and from 32 to 16 lies within the first_decision limit | at least 0 | 0.0221 | ns | ss_cold vcm=1.0 | 0.0221 | 0.2581 | met |
| largest trim step next to the code that the sign search finds, over the mismatch run | at most 1.25 | 0.90527 | mV | tt sample 16 | 0.78906 | 0.90527 | met |
| trip point of the first decision after the search's change from code 32 to 16, TRIM at its routed time, less the settled trip point at code 16, over the mismatch run | at most 0.05 | 0.0048828 | mV | tt sample 1 | 0.0048828 | 0.0048828 | met |
| offset after a trim at 0.8 V common mode measured at 1.0 V, and the reverse, larger of the two | at most 1.5 | 1.5478 | mV | tt sample 5 | 0.27832 | 1.5478 | missed |
| largest voltage across any terminal pair, bulk included, of a 1.8 V device in the sampling switch | at most 1.98 | 1.9558 | V | ff_hot vcm=1.0 | 1.7696 | 1.9558 | met on the schematic |
| on-resistance of the sampling switch, larger of VIN = 0.2 V and 1.6 V | at most 150 | 104.49 | ohm | ss_cold | 87.676 | 104.49 | met on the schematic |
| MSB step over its ideal, the array's share of the top-plate capacitance | at least 0.937 | 0.94508 |  | ff_hot | 0.94508 | 0.96708 | met on the schematic |
| equivalent time constant of the MSB step, from the UP[8] edge to 0.5 LSB | at most 0.3 | 0.24433 | ns | ss_cold | 0.1244 | 0.24433 | met on the schematic |
| largest ratio of an analog pin's simulated capacitance, route estimate added, to the controller load in the flow | at most 1.1 | 1.0003 |  | ff_hot | 0.9893 | 1.0003 | met on the schematic |
| worst error of eight DC inputs after calibration over mismatch samples, offset left in, gain error divided out | at most 2 | 0.8372 | LSB | tt sample 2 | 0.5947 | 0.8372 | met on the schematic |
| magnitude of the offset term of a gain and offset fit to the eight DC codes after calibration, over mismatch samples | at most 1 | 0.5 | LSB | tt sample 1 | 0.125 | 0.5 | met on the schematic |
| trim code found by the controller in the converter against the calibration bench's sign search on the comparator alone, both without mismatch | at most 1 | 1 |  | ff_hot | 0 | 1 | met on the schematic |
| array share of the top-plate capacitance with the drawn comparator clocked as in the converter | at least 0.937 | 0.95473 |  | ff_hot | 0.95473 | 0.96952 | met on the schematic |
| largest difference between the routed delays of a fresh route and the committed table, any figure and process | at most 0.01 | 0 | ns | tt | 0 | 0 | met |
| change of the routed capacitance of the cmp net from the committed table | at most 10 | 0 | % | tt | 0 | 0 | met |
| largest code error when the decision of bit 9 or bit 5 lands, in 20 ps steps, across the routed capture window, on the routed netlist at ss_n40C_1v60 | at most 1 | 1 | LSB | tt | 1 | 1 | met |
| widest pulse of the wrong sense at any UP or DN pin from CAL_DONE on, gate-level sweep of the routed netlist at ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95 | at most 0.05 | 0 | ns | tt | 0 | 0 | met |
<!-- results end -->

In the same run every planted fault was caught: the stale trim decision (190 failed checks), the split capture
(511 LSB), the mis-sized DAC bit (model SNDR 26.3 dB), the crossed DAC bits 6 and 7 (DC error 73.9 LSB), the
trim register loaded with code 32 when the search ends (103 failed checks of the controller bench) and the DN
flags put back on the ungated clock (wrong-sense pulses of 0.306 ns). The only open row is the offset after a
trim at one end of the common-mode range measured at the other, listed in `signoff/pending`.

## Use

The tools below must be on the path: ngspice, xschem, Magic, KLayout, Icarus Verilog, Yosys, OpenROAD and
`signoff`, the sign-off command that the project needs, and `FLOW_HOME` must name the OpenROAD flow scripts. `make convert` and `make test` install the Python packages in
`requirements.txt` themselves. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends
SIGNOFF OPEN has every failure listed in `signoff/pending`.

Convert eight DC inputs on the whole circuit at the typical corner and print the codes:

    make convert

Pass the tests:

    make test

The whole sign-off, as CI runs it, is `make all` followed by `signoff run` on `signoff/satvo.toml` (the
converter) and `signoff/comparator.toml` (the drawn comparator alone). The runs at the crossings of process,
supply and temperature are made outside CI by `make crossings`, which records them in `doc/crossings.rst`.

The controller is placed and routed by the stock OpenROAD flow with `make flow` (in `build/flow`). Its routed
clock-to-output delays and capture times at each bridge corner, and the routed capacitance of the comparator's
output net, are written into `benches/controller_delays.inc` by `make bridge-delays`, and rows of the flow
bench fail when a fresh route moves a delay by more than 10 ps or the capacitance by more than 10 %. The same
bench sweeps late comparator decisions across the capture window on the routed netlist (gate level, with its
SDF at ss_n40C_1v60) and prints the largest code error. The loads that the flow puts on the controller's
analog outputs are simulated by the pins bench and written into `flow/loads.tcl` by `make pin-loads`. The time
by which TRIM must reach the comparator ahead of its integration is simulated by the trim_settle bench at every
corner and common mode, and at the slow corner at 85 °C, and written into `flow/trim_settle.tcl` by
`make trim-settle`, which the controller's constraints read. Records too
long for CI come from the behavioural model with `make records` (`doc/records.rst`). The datasheet's curves
and its table of characteristics are drawn from a named sign-off run by `make plots` and `make datasheet`.

CI (`.ci/run`) on a clean clone with an empty HOME, for commit e0af8db on an 8-core machine, took 23.0 min of
wall time and 111.8 CPU-minutes as the script's own `times` printed them (SIGNOFF PASS for the comparator,
SIGNOFF OPEN with only listed rows for the converter, every planted fault caught, 429 tests passed), within the
aim of 25 minutes but past that of 100 CPU-minutes, which stays listed in `signoff/pending`. A clean-clone run
of commit cf720f9, before the trim timing, took 25.6 min and 140.4 CPU-minutes on the same machine half an
hour later, where the machine that measured commit 73fc497 took 17.7 min and 99.8 CPU-minutes, and runs of
one set of benches have differed by up to 31 %. Both configurations run at once; the converter's took 22.4 min
and 106.6 CPU-minutes and the comparator's 1.5 min and 4.5 CPU-minutes. Every bench takes signoff's default
time-out of 30 minutes, and CI prints each bench's longest run beside it: 474.1 s for a converter run (tt,
under the planted crossed DAC bits), 209.0 s for the flow under the planted ungated flags, 125.7 s for the pins
bench and 89.7 s for a model run, so every longest run lies within a third of its time-out (the converter's
closest, 3.8 times). A run is counted from when its inputs are first read, because signoff writes a planted
fault's next run folder while the last one still runs.

## Operation

Calibration runs once after RST_N is released. It samples the input for five cycles, joins the top plates for
six cycles so that they settle at the input common mode, and then searches the trim code MSB first, counting
ones over one or sixteen decisions (RUNLEN16). With RUNLEN16 high it takes about 115 cycles, 721.9 ns from
reset release in the controller bench (RTL in Icarus at 160 MHz). The trim code suits the common mode present
during calibration, so the working common mode must be applied before RST_N is released. Conversions of 16
cycles follow, and DVALID strobes for one cycle when DOUT changes. Each DAC bit has one register, clocked
through a clock gate at the edge that ends its bit's cycle, which takes the comparator's decision, drives UP
and holds that bit of the code, so that a late decision is recorded as it is applied. DN is the NOR of that
register and a flag on the same gated clock, which falls at the same edge, so that DN rises only on a zero.
Before, DN pulsed for 0.34 ns to 0.46 ns on bits decided one; the cosimulated converter did not show those
pulses, and its supply current and reference charge per conversion read 75.1 uA and 1.502 pC at tt before
(CI run of commit d13aa89) and 76.2 uA and 1.501 pC after (CI run of commit 73fc497). Bit 0 and the trim
trials come from the decision flip-flop. TRIM leaves the trim register, which takes each trial code with the
SAR register, and the flow holds it ahead of the fall of cmp_clk by the comparator's own settling lead
(1.03 ns), so that the search's first decision with each new code is taken once the trim capacitors' kick on
the latch nodes has been restored: the routed lead is 2.04 ns at ss_n40C_1v60, and with each trim change at
its routed time the first decision lies within 5 uV of the settled trip point over the mismatch run. The
comparator is clocked from the controller's output cmp_clk, a leaf of the same clock tree as the registers,
so that the tree's insertion delay cancels, and it is held in reset while SAMPLE is high, so that it makes no
clock edge while the switches open. The datasheet (`doc/datasheet.rst`) gives pins, operating
conditions, calibration and the characteristics.

## Design files

The blocks are xschem schematics, netlisted by `make` into `build/xschem`. The comparator is also drawn, by a
Magic script that `make` runs into `build/layout/comparator.gds`, and every bench that holds the comparator
simulates its extraction. The table lists the sources.

| Block | Source | Notes |
|---|---|---|
| bootstrap | `design/bootstrap.sch` | bootstrapped 5 V NMOS switch with its SAMPLE buffer |
| cdac | `design/cdac.sch` | generated by `design/cdac.py` |
| preamp, latch, trimdac, comparator | `design/*.sch` | generated by `design/draw_comparator.py` |
| comparator layout | `design/comparator_layout.tcl` | Magic script with the kit's device generators |
| satvo_analog | `design/satvo_analog.sch` | two switches, DAC and comparator |
| controller | `rtl/controller.sv` | SAR sequencer and trim search, cosimulated through `rtl/controller_cosim.sv`; the library clock gate is simulated by `rtl/clock_gate_model.sv` |
| controller flow | `flow/` | ORFS configuration, constraints, analog output loads and the steps that join cmp_clk, the clock gates and SAMPLE to the clock tree and size the DAC bits' registers, flags and NORs |
| model | `satvo/model.py` and its parts | sampling, DAC, comparator, SAR and trim search, spectrum, linearity, erf fit |

Benches are ngspice decks in `benches/`. The converter, model, pins, switch, controller and flow benches are
Python commands in `satvo/`, which also holds the measurement code that the tests in `tests/` check. The
calibration and trim_settle benches are decks run by commands (`satvo/calibration.py`, `satvo/settle.py`),
which give them the corner's process and the first_decision row's limit. The gate-level
sweep of late decisions is `rtl/tb/interface_tb.sv`, run by `satvo/interface.py`. The model bench
runs short block simulations at its corner (alpha with the comparator clocked, DAC weights read from the
netlist, switch resistance, trip point, trim step, noise and decision times) and feeds them to the model.

## Layout

The comparator, with its preamplifier, latch, SR latch, output and clock buffers and trim DAC, measures
36.9 um by 54.2 um (1996 um2, from the GDS that `make` writes). The preamplifier's input fingers run A A B B, tail, B B A A with dummies at both ends, the
latch and SR latch are mirrored about the axis, and each side's 63 trim units lie in four rows of 16, mirror
images of each other, with bits 2 to 5 spread over every row.

![Comparator layout](doc/comparator_layout.png)

In the CI run of commit e0af8db, `signoff run signoff/comparator.toml` ended SIGNOFF PASS: no DRC error in
KLayout's deck or Magic's full rules, an LVS match, and a decision time at 1 mV of at most 2.15 ns on the
extraction (ss_cold, 0.8 V), within 3 ns at every corner and common mode. The clock buffer is a NOR of CLK and
SAMPLE, drawn beside the other clock buffers outside the matched core.

## Open work

Every open row and part is listed in `signoff/pending` with its reason.
