# Power of 35.1 mW at the typical corner

The first whole-circuit run at tt (`make mixer`) drew 25.7 mW in the transistors and 9.5 mW in the logic,
35.1 mW against the 30 mW limit. The plan's budget was 20 mW in all.

Cause: the clock generator takes about 6.7 mW at 4 GHz with its phase loads, and each sampler about 4.7 mW,
most of it in the four-stage phase buffers, the 36 share latches and their hold lines, and the balance
device on b, all switched at 1 GHz. The logic's 59 flip-flops take 5.2 mW of clock power in the SG13G2
cells, and the entry select and thermometer decode 4.2 mW.

Fix: not yet. The power row stays pending with this figure. Candidates are smaller buffers where the slow
corner leaves margin, a lighter hold distribution, and fewer flip-flops per lane.

After the timing rework the whole circuit at tt (`signoff sim signoff/livarix.toml mixer --corner tt`, before
the capacitor scaling) drew 42.6 mW: 6.85 mW in the clock generator, 26.30 mW in the samplers, output and
comparator, and 9.46 mW in the logic. Each sampler now retimes its four phases on the 4 GHz clks, so its
local clock buffer and four pulse stages switch at 4 GHz (about 1.8 mW a sampler), and its drivers are sized
at fanouts of 2.5 to 3 so that every window holds at slow. The 121 um balance device on hold adds about
0.4 mW a sampler. The row stays pending. The candidates now are one retiming chain shared by the four
samplers with matched distribution, drivers sized for the slow corner's margin rather than a fixed fanout,
and fewer toggling flip-flops in the lanes.

The lanes were then taken from 9.46 to 6.11 mW at LO 7 (`make logic-power`) with Gray-coded indices, kit
clock gates on the flip-flops that hold while a lane runs, and a lighter entry select
(`doc/notes/logic-index-and-gating.md`). With the transistors unchanged that brings the whole IP near 39 mW.

A split of the sampler supply by device group (each group on its own 0 V source in a copy of the deck
that `signoff sim signoff/livarix.toml mixer --corner tt` writes, LO 7, mean over 7 to 11 ns, 20 ps
step) gave 25.74 mW for the four samplers, 6.43 mW each, in this order of size: hold driver and its
loads (the 121 um balance device, the slice latches) 1.01 mW, reset driver 0.86, transfer drivers and
steering 0.69 to 0.82, local 4 GHz clock buffer 0.79, window latches with their start inverters 0.68,
sample driver 0.65, the four pulse stages with their buffers 0.63, track driver 0.47, slice latches
0.27 to 0.37, share driver 0.16, phase inverters 0.11. The clock generator drew 6.92 mW. No single
group holds the 9 mW that the row needs; the 4 GHz parts (clock buffer and pulse stages, 1.42 mW a
sampler) and the hold and reset lines are the largest.
