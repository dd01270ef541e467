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

A third attempt sized the sample and hold drivers for the slow corner's margin. At slow the sample window
ran 258 to 262 ps against the 180 ps row, so the pull-up of the sample driver's last stage went from 39.3 to
28 um and the pull-down before it from 6.3 to 4.5 um. The hold driver went from 42 to 24 um and its hold_n
stage from 62 to 44 um, with the hold_2 pull-up at 12 um so that join still rises where it did. The 121 um
balance device was kept. A copy of the deck that `signoff sim signoff/livarix.toml sampler_timing --corner
tt` writes, with every device group on its own 0 V source (mean over 5 to 9 ns, 5 ps step), gave 24.71 mW
for the four samplers against 25.46 mW: 0.17 mW less in the sample drivers and 0.58 mW less in the hold
drivers. Larger steps failed. A weaker track driver made both falls faster, so sample_lead fell to 13.3 ps
at fast (15 ps row). A 20 um sample pull-up left a 191 ps sample window at tt, with sample rising 23 ps
after track. Smaller set gates in the window latches saved 0.43 mW but raised the edge spacing error at
slow from 2.97 to 4.54 ps. The change gave the timing rows below (own runs of `signoff sim
signoff/livarix.toml sampler_timing --corner X --samples 0`, the last with `--at temp=85`, together with the
clock generator's duty loops of `doc/notes/clkgen-clks-mismatch.md`):

| Corner | window_min_ps | share_join_ps | sample_lead_ps | transfer_reset_gap_ps | edge_spacing_err_ps |
|---|---|---|---|---|---|
| tt | 214.01 | 206.90 | 32.65 | 19.70 | 0.015 |
| slow | 182.93 | 183.33 | 54.43 | 43.92 | 1.60 |
| fast | 219.33 | 217.96 | 23.92 | 12.52 | 0.031 |
| slow at 85 °C | 183.73 | 181.16 | 53.54 | 40.38 | 1.63 |

The mixer at slow (own run of `signoff sim signoff/livarix.toml mixer --corner slow`, with the duty loops)
read cg_7_db -11.24 dB, cg_flat_db -0.12 dB, 29.82 mW (clkgen 4.88, samplers 18.84, logic 6.11) and fixed
tones of -23.4 dBc at LO 7 and -23.3 dBc at LO 59, against -11.70 dB, 0.12 dB, 30.45 mW, -37.4 and -33.1
dBc on the same circuit before the driver change. The RF pair's supply currents agreed in every 2 ns piece
(correlation 1.000), so no window fired in one run and not the other. The half sum of the pair holds odd
harmonics of the 32 ns table period at LO 7 (0.47, 0.22 and 0.15 mV at bins 1, 3 and 5 beside 3.4 mV at
bin 7): the LO 7 table's second half is the first half negated, so any offset that is an odd function of
the coefficient, and differs between the four samplers, lands on these bins. The fixed tone at LO 59 was
-24.2 dBc at slow before the duty loops, so its row was missed either way. The fixed tone is followed in
`doc/notes/share-injection-offset.md`.

The change was taken back. The CI run of commit 303cdf2, which held it, read 38.28 mW at tt (clkgen 6.89,
samplers with output and comparator 25.28, logic 6.11), and a trim step of 0.2585 % at fast against the
0.25 % limit. Own runs of `signoff sim signoff/livarix.toml trim --corner fast` on that commit with one
driver group at a time taken back read 0.2495 % with both former groups, 0.2585 % with the new sample
driver alone and 0.2506 % with the new hold driver alone. The lighter sample driver raises V(s) - V(b) at
+31 by 5 % at fast (76.8 against 72.9 mV) and the trim range by more, so the mean step rises by 3.6 %.
The trim step at fast had only 0.0005 % of margin before, so the trim bits, not the drivers, are what
must move (`doc/notes/trim-step-drawn-array.md`); until they do, the former drivers stand.

The row stays pending near 39 mW. What remains in the samplers mostly charges the switch gates, the
balance device and the 4 GHz clock parts (local buffer 3.05 mW and pulse stages 2.53 mW for the four
samplers), so the drivers have little left to give. Three attempts are now recorded; the third is taken back.
