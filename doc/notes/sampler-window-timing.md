# Windows at the switch gates

The first circuit passed each phase from the clock generator through four-stage chains in every
sampler. At slow the chains shrank the pulses until one died: sampler 1's track gate never rose above
0.45 V, the slice share switches met the C_SH switch for 25 ps, and the four sampling edges fell 219
to 277 ps apart. Stage delays at slow are 60 to 80 ps, so a 250 ps window holds only about three of
them, and any window carried as a pulse loses a stage's rise-fall difference at each stage.

Fix: every window is now made at the sampler from clock edges. Each sampler retimes the four phases
with its own flip-flops on the 4 GHz clks, and a window runs from the falling output of its own
flip-flop to the falling output of the next one, so both edges are the same kind of edge through the
same gates. A lightly loaded inverter on each window start is the gap after the group before. All
drivers are four stages deep at fanouts of 2.5 to 3.

Failures met on the way, each found from the gate waveforms of `bench/sampler_timing.sp` and a
one-sampler copy of it at each corner:

1. A TSPC flip-flop's output rises about 30 ps later than it falls at tt, so windows taken from one
   flip-flop's two edges were 280 ps long and overlapped their neighbours. Windows now use falling
   edges only.
2. Two-inverter set delays took 100 ps at tt, and the C_SH switch never closed. The gaps are now
   single light inverters, an always-on transmission gate, or a skewed driver.
3. A local clock buffer at fanout three did not swing at 4 GHz at slow (ck_e stuck near 1.1 V). The
   buffer runs at fanout two and is skewed to keep ck_e high for 139 ps at slow with four samplers on
   clks; unskewed it was 100 ps and the clock pulses were too narrow to set the latches.
4. With clks taken two stages after the input buffer, the phase edges drifted by 165 ps against it
   from fast to slow, and at slow they arrived 20 to 30 ps after the sampling edge. clks is now taken
   from the ring clock through a matched chain in the clock generator, and each sampler passes its
   phases through one inverter, which puts them 67 to 146 ps after its sampling clock at slow.
5. The nine-transistor TSPC output dips at every clock edge on which it should stay high (a 35 ps
   full-swing glitch at tt). A late clock on its output stack left only 24 ps of conduction at slow,
   and gating the stack with the sampled data needed 170 ps of setup at slow. The flip-flop is now a
   clocked pulse stage (the first two TSPC stages, which do not glitch) that sets a static latch,
   reset by the pulse two edges later.
6. At slow the latch's set side could not lift its output within the 100 ps pulse, and the latch fell
   back. The set NAND is now about as strong as the output NAND it drives.
7. At slow the phase returned 70 ps after the sampling edge and pulled x down before y had
   discharged. The x pull-down is clocked by the inverted local clock.

The resulting windows and gaps are rows of the project's own configuration (smp_window,
smp_share_join, smp_sample_lead, smp_transfer_reset, smp_edges), measured at the gates of all four
samplers.
