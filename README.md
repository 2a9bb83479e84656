# Satvo

Satvo is a 10-bit, 10 MS/s fully differential SAR ADC IP on SKY130 at 1.8 V. It samples on the top plates of a
binary MIM capacitor DAC, resolves one bit in each 6.25 ns cycle of a 160 MHz clock with a dynamic integrating
preamplifier and a StrongARM latch, and nulls its own comparator offset at start-up by decision-probability
calibration of a 6-bit capacitive trim DAC on the latch nodes.

```
            VREF (1.2 V)          VDD        CLK 160 MHz       RST_N RUNLEN16
               |                   |             |                 |    |
 INP --[bootstrap]--+-- TOPP --+---|------[comparator]-- OUTP --[controller]--> DOUT[9:0]
                    |  [cdac]  |   |   preamp > latch      |          |  |     DVALID, CAL_DONE
 INN --[bootstrap]--+-- TOPN --+   |   trimdac on latch   TRIM[5:0] <-+  |
         ^ SAMPLE        ^ UP[8:0], DN[8:0], SHORT  <---------------------+
```

## Results

<!-- results begin -->
The table below was written by `doc/readme_results.py` from `signoff run signoff/satvo.toml` on commit c2ed401, whose verdict was OPEN. Transistor rows come from schematic netlists at the corners named in each row. Open rows are listed with their reasons in `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| comparator decision time at 1 mV overdrive about its trip point, extracted once drawn | at most 3 | 2.1134 | ns | ss_cold vcm=0.8 | 1.0046 | 2.1134 | met on the schematic |
| input-referred comparator noise, an estimate from .noise of the preamplifier at its integration operating point | at most 0.8 | 0.22604 | mV rms | ff_hot | 0.1282 | 0.22604 | met on the schematic |
| input-referred comparator noise, stretch goal | at most 0.5 | 0.22604 | mV rms | ff_hot | 0.1282 | 0.22604 | met on the schematic (stretch) |
| largest input-referred step of the trim DAC | at most 1.2 | 0.97687 | mV | ff_hot vcm=1.0 | 0.55048 | 0.97687 | met on the schematic |
| smaller of the two input-referred trim ranges about the mid code | at least 15 | 17.083 | mV | ss_cold vcm=0.8 | 17.083 | 30.312 | met on the schematic |
| magnitude of comparator offset after calibration, transistors, over the mismatch run | at most 1.5 | 0.77637 | mV | ff_hot sample 5 | 0.014648 | 0.77637 | met on the schematic |
| sigma of comparator offset before trim (reported) | no limit | 2.5341 | mV | tt, sigma of 16 samples | 2.5075 | 2.6579 | measured on the schematic (stretch) |
| calibration time from reset release | at most 1000 | 721.88 | ns | tt | 721.88 | 721.88 | met |
| worst error of eight DC inputs after calibration, gain error divided out, typical corner | at most 2 | 0.66566 | LSB | tt | 0.66566 | 0.66566 | met on the schematic |
| worst error of eight DC inputs after calibration, gain error divided out | at most 2 | 0.73241 | LSB | ss_cold | 0.54994 | 0.73241 | met on the schematic |
| gain error of the eight DC inputs (reported) | no limit | 4.3946 | % | tt | 3.4099 | 5.7878 | measured on the schematic (stretch) |
| analog supply current at 10 MS/s, reference and logic excluded | at most 150 | 63.266 | uA | tt | 63.266 | 63.266 | met on the schematic |
| reference charge per conversion (reported) | no limit | 1.4982 | pC | tt | 1.1663 | 1.901 | measured on the schematic (stretch) |
| SNDR near Nyquist on the model, parameters from block simulations at the same corner | at least 56 |  | dB |  |  |  | not measured |
| SNDR near Nyquist on the model, stretch goal | at least 58 |  | dB |  |  |  | not measured (stretch) |
| largest difference between model and transistor codes of the eight DC inputs | at most 1 |  | LSB |  |  |  | not measured |
| failed checks of the controller's self-checking bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack of the routed controller, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed controller, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| detailed-route violations of the controller | at most 0 |  |  |  |  |  | not measured |
| comparator decision time at 0.25 mV overdrive about its trip point | at most 2.5 | 2.3036 | ns | ss_cold vcm=0.8 | 1.8072 | 2.3036 | met on the schematic |
| largest trim step next to the code that the sign search finds, over the mismatch run | at most 1.25 | 0.8877 | mV | tt sample 2 | 0.78809 | 0.8877 | met on the schematic |
| offset after a trim at 0.8 V common mode measured at 1.0 V, and the reverse, larger of the two | at most 1.5 | 0.85449 | mV | tt sample 9 | 0.1416 | 0.85449 | met on the schematic |
| largest voltage across any terminal pair, bulk included, of a 1.8 V device in the sampling switch | at most 1.98 | 1.9558 | V | ff_hot vcm=1.0 | 1.7696 | 1.9558 | met on the schematic |
| on-resistance of the sampling switch, larger of VIN = 0.2 V and 1.6 V | at most 150 | 114.55 | ohm | ss_cold | 97.133 | 114.55 | met on the schematic |
| MSB step over its ideal, the array's share of the top-plate capacitance | at least 0.937 | 0.94693 |  | ff_hot | 0.94693 | 0.96801 | met on the schematic |
| equivalent time constant of the MSB step, from the UP[8] edge to 0.5 LSB | at most 0.3 | 0.16573 | ns | ss_cold | 0.096921 | 0.16573 | met on the schematic |
| trim code found by the controller in the converter against the calibration bench's sign search on the comparator alone, both without mismatch | at most 1 | 0 |  | tt | 0 | 0 | met on the schematic |
<!-- results end -->

## Use

The tools below must be on the path: ngspice, xschem, Magic, KLayout, Icarus Verilog, Yosys and `signoff`,
the sign-off command that the project needs. `make convert` and `make test` install the Python packages in
`requirements.txt` themselves. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends
SIGNOFF OPEN has every failure listed in `signoff/pending`.

Convert eight DC inputs on the whole circuit at the typical corner and print the codes:

    make convert

Pass the tests:

    make test

The whole sign-off, as CI runs it, is `make all` followed by `signoff run` on `signoff/satvo.toml` (the
converter) and `signoff/comparator.toml` (the drawn comparator alone). The runs at the crossings of process,
supply and temperature are made outside CI by `make crossings`, which records them in `doc/crossings.rst`.

## Operation

Calibration runs once after RST_N is released. It samples the input for five cycles, joins the top plates for
six cycles so that they settle at the input common mode, and then searches the trim code MSB first, counting
ones over one or sixteen decisions (RUNLEN16). With RUNLEN16 high it takes about 115 cycles, 721.9 ns from
reset release in the controller bench (RTL in Icarus at 160 MHz). The trim code suits the common mode present
during calibration, so the working common mode must be applied before RST_N is released. Conversions of 16
cycles follow, and DVALID strobes for one cycle when DOUT changes. UP and DN leave registers that take the
comparator's decision at the edge that ends their bit's cycle.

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
| controller | `rtl/controller.sv` | SAR sequencer and trim search, cosimulated through `rtl/controller_cosim.sv` |

Benches are ngspice decks in `benches/`. The converter and controller benches are Python commands in
`satvo/`, which also holds the measurement code that the tests in `tests/` check.

## Layout

The comparator, with its preamplifier, latch, SR latch, output and clock buffers and trim DAC, measures
36.9 um by 51.2 um (1885 um2, from the GDS that `make` writes). The preamplifier's input fingers run A A B B, tail, B B A A with dummies at both ends, the
latch and SR latch are mirrored about the axis, and each side's 63 trim units lie in four rows of 16, mirror
images of each other, with bits 2 to 5 spread over every row.

![Comparator layout](doc/comparator_layout.png)

## Open work

Every open row and part is listed in `signoff/pending`. The behavioural model, the controller's OpenROAD
flow, the comparator clock from the controller's clock tree and the datasheet are not built yet.
