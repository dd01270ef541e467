* Livarix analog top

* Supplies come first: ngspice reads a node named like a parameter (vdd) as that parameter when it
* stands past about a hundred ports of a subcircuit line, and the block is then left unpowered.
.subckt livarix vdd vss vdd_clk rf clk4g outp outn lclk0 lclk1 lclk2 lclk3 en0_0 en0_1 en0_2 en0_3 en0_4 en0_5 en0_6
+ en0_7 en0_8 en0_9 en0_10 en0_11 en0_12 en0_13 en0_14 en0_15 en0_16 en0_17 en0_18 en0_19 en0_20
+ en0_21 en0_22 en0_23 en0_24 en0_25 en0_26 en0_27 en0_28 en0_29 en0_30 dm0_0 dm0_1 dm0_2 dm0_3
+ dm0_4 sign0 tx0 trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 en1_0 en1_1 en1_2 en1_3 en1_4
+ en1_5 en1_6 en1_7 en1_8 en1_9 en1_10 en1_11 en1_12 en1_13 en1_14 en1_15 en1_16 en1_17 en1_18
+ en1_19 en1_20 en1_21 en1_22 en1_23 en1_24 en1_25 en1_26 en1_27 en1_28 en1_29 en1_30 dm1_0 dm1_1
+ dm1_2 dm1_3 dm1_4 sign1 tx1 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 en2_0 en2_1 en2_2
+ en2_3 en2_4 en2_5 en2_6 en2_7 en2_8 en2_9 en2_10 en2_11 en2_12 en2_13 en2_14 en2_15 en2_16 en2_17
+ en2_18 en2_19 en2_20 en2_21 en2_22 en2_23 en2_24 en2_25 en2_26 en2_27 en2_28 en2_29 en2_30 dm2_0
+ dm2_1 dm2_2 dm2_3 dm2_4 sign2 tx2 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 en3_0 en3_1
+ en3_2 en3_3 en3_4 en3_5 en3_6 en3_7 en3_8 en3_9 en3_10 en3_11 en3_12 en3_13 en3_14 en3_15 en3_16
+ en3_17 en3_18 en3_19 en3_20 en3_21 en3_22 en3_23 en3_24 en3_25 en3_26 en3_27 en3_28 en3_29 en3_30
+ dm3_0 dm3_1 dm3_2 dm3_3 dm3_4 sign3 tx3 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 join
+ cmp_clk cmp_swap cmp_q

* input
xterm rf vss termination

* clock generator
* own supply pin, so that the clock power can be told from the samplers'
xclk clk4g ph0 ph1 ph2 ph3 lclk0 lclk1 lclk2 lclk3 clks vdd_clk vss clkgen

* samplers
* Sampler 0 transfers into half A and the others into half B, so calibration can compare them.
xs0 rf outp outn ph0 ph1 ph2 ph3 clks en0_0 en0_1 en0_2 en0_3 en0_4 en0_5 en0_6 en0_7 en0_8 en0_9 en0_10
+ en0_11 en0_12 en0_13 en0_14 en0_15 en0_16 en0_17 en0_18 en0_19 en0_20 en0_21 en0_22 en0_23 en0_24
+ en0_25 en0_26 en0_27 en0_28 en0_29 en0_30 dm0_0 dm0_1 dm0_2 dm0_3 dm0_4 sign0 tx0 trim0_0 trim0_1
+ trim0_2 trim0_3 trim0_4 trim0_5 vdd vss sampler
xs1 rf bp bn ph1 ph2 ph3 ph0 clks en1_0 en1_1 en1_2 en1_3 en1_4 en1_5 en1_6 en1_7 en1_8 en1_9 en1_10
+ en1_11 en1_12 en1_13 en1_14 en1_15 en1_16 en1_17 en1_18 en1_19 en1_20 en1_21 en1_22 en1_23 en1_24
+ en1_25 en1_26 en1_27 en1_28 en1_29 en1_30 dm1_0 dm1_1 dm1_2 dm1_3 dm1_4 sign1 tx1 trim1_0 trim1_1
+ trim1_2 trim1_3 trim1_4 trim1_5 vdd vss sampler
xs2 rf bp bn ph2 ph3 ph0 ph1 clks en2_0 en2_1 en2_2 en2_3 en2_4 en2_5 en2_6 en2_7 en2_8 en2_9 en2_10
+ en2_11 en2_12 en2_13 en2_14 en2_15 en2_16 en2_17 en2_18 en2_19 en2_20 en2_21 en2_22 en2_23 en2_24
+ en2_25 en2_26 en2_27 en2_28 en2_29 en2_30 dm2_0 dm2_1 dm2_2 dm2_3 dm2_4 sign2 tx2 trim2_0 trim2_1
+ trim2_2 trim2_3 trim2_4 trim2_5 vdd vss sampler
xs3 rf bp bn ph3 ph0 ph1 ph2 clks en3_0 en3_1 en3_2 en3_3 en3_4 en3_5 en3_6 en3_7 en3_8 en3_9 en3_10
+ en3_11 en3_12 en3_13 en3_14 en3_15 en3_16 en3_17 en3_18 en3_19 en3_20 en3_21 en3_22 en3_23 en3_24
+ en3_25 en3_26 en3_27 en3_28 en3_29 en3_30 dm3_0 dm3_1 dm3_2 dm3_3 dm3_4 sign3 tx3 trim3_0 trim3_1
+ trim3_2 trim3_3 trim3_4 trim3_5 vdd vss sampler

* IIR output
xout outp outn bp bn join vdd vss output

* comparator
xcmp outp outn bp bn cmp_clk cmp_swap cmp_q vdd vss comparator

* wire estimates
* rf runs past four samplers and the termination
cw_rf rf vss 120f
* each phase reaches four samplers
cw_ph0 ph0 vss 150f
cw_ph1 ph1 vss 150f
cw_ph2 ph2 vss 150f
cw_ph3 ph3 vss 150f
* the sampler clock runs past four samplers
cw_clks clks vss 120f
cw_outp outp vss 50f
cw_outn outn vss 50f
cw_bp bp vss 50f
cw_bn bn vss 50f

.ends livarix
