# Clock generator power

The clkgen bench prints `idd_ma`, the supply current of the clock generator alone. The samplers' flop
inputs and local clock buffers in the bench run from a supply of their own.

| Part | Before, mW | After, mW |
|---|---|---|
| input buffer and ring clock | 2.95 | 1.40 |
| sampler clock clks | 1.39 | 2.76 |
| ring flops and keepers | 0.56 | 0.54 |
| phase decode | 0.10 | 0.09 |
| phase drivers | 2.12 | 1.64 |
| lane clocks | 0.61 | 0.50 |
| total at tt | 7.71 | 6.94 |

The before column is the previous circuit with the present bench loads, in which clks did not toggle in
full at slow. Each part was read from its own supply in a copy of the circuit at tt.

The ring clock buffer was twice as wide as its 44 um of clocked gates need, and the phase drivers were
sized for the old 270 fF phase loads. Smaller phase drivers (7/14 um last stage) left the phases short
of 90% of vdd at slow, so f_max fell to 0, and they were kept at 9/18 um.

clks costs about 2.8 mW at tt: 1.1 mW for its 190 fF load and the rest in the taper that keeps it whole
at slow (see clkgen-sampler-clock.md). The clock generator draws 6.9 mW at tt against 6.7 mW in the
first whole-circuit run, which had no sampler clock.
