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
No sign-off run has been recorded yet.
<!-- results end -->

## Use

The tools below must be on the path: ngspice, xschem, Icarus Verilog, Yosys and `signoff`, the sign-off
command that the project needs. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends
SIGNOFF OPEN has every failure listed in `signoff/pending`.

Convert eight DC inputs on the whole circuit at the typical corner and print the codes:

    make convert

Pass the tests:

    make test
