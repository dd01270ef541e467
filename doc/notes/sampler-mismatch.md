# Sampler mismatch runs

Mismatch is drawn with fixed seeds by `signoff` (`samples` on a row), at the slow corner, where the
interleave row is judged, and at tt. Two benches carry the rows of the project's own configuration:

- `bench/sampler_match.sp`: one sampler on ideal phases for 8 cycles, its weight at +31 and +0 with trim
  code 32 and at +31 with trims 0 and 63 (about 60 CPU seconds a seed).
- `bench/sampler_timing.sp`: the clock generator and the four samplers from power-up, the windows at the
  switch gates and the four sampling edges (about 400 CPU seconds a seed at slow).

A former skew bench (the clock generator and four samplers for 6 ns with the supply held at vdd from
t = 0) was removed: the duty loops of the clock generator settle only after about 4 ns from such a start at
slow (`doc/notes/clkgen-clks-mismatch.md`), and the sampler timing bench reads the same edges from a supply
ramp.

## Results

Own runs of `signoff sim signoff/livarix.toml BENCH --corner X` on the circuit of commit 0ea3b75 (the clock
generator's duty loops and the sample and hold drivers of the third attempt in
`doc/notes/power-over-limit.md`): the sampler_match rows with 20 seeds at each corner, and the sampler
timing rows with their 8 seeds at slow. Those drivers were taken back for the trim step at fast. On the
former drivers, which the circuit now has, the same 20 seeds gave a gain spread of 1.45% at slow and 1.68%
at tt, trim steps of 0.178 to 0.191% and 0.214 to 0.220%, and an offset sigma of 0.26 and 0.46 slice
weights; the first six seeds of a 10-seed sampler timing run at slow through a configuration outside the
repository gave shortest windows of 180.3, 173.3, 172.3, 177.9, 175.2 and 175.2 ps and sampling edges
13.9, 14.8, 19.4, 15.5, 8.1 and 8.9 ps off 250 ps.

| Figure | slow | tt | Row |
|---|---|---|---|
| gain at +31 less +0 over the pin, sigma / mean | 1.05% | 1.42% | 1.55% at slow, 1.81% at tt (3 sigma within 25 trim codes): met |
| trim step, every seed | 0.178 to 0.192% | 0.218 to 0.225% | 0.15 to 0.25%: met |
| share-injection offset at +0, sigma | 0.22 slice weights | 0.32 slice weights | 0.3 (stretch): met at slow, missed at tt |
| shortest window, every seed | 172.5 to 184.0 ps, 5 of 8 below 180 | | at least 180 ps: missed |
| sampling edges off 250 ps, every seed | 7.3 to 19.8 ps, 8 of 8 above 3 | | at most 3 ps: missed |

Per seed at slow (ps): shortest window 180.5, 172.6, 172.5, 178.1, 175.4, 175.4, 184.0, 183.1; slice share
switches with the C_SH switch 178.0, 172.9, 177.1, 180.6, 190.5, 183.6, 178.9, 180.1 (row 150 ps, met in
every seed); sampling edges off 250 ps 13.9, 15.0, 19.8, 16.1, 7.6, 9.2, 7.3, 12.7. The nominal run reads
182.9 ps and 1.60 ps. Every seed kept every window of the four samplers.

Two failures seen on the way are mended. With the former clks chain, clks stopped swinging in 16 of 20
seeds (`doc/notes/clkgen-clks-mismatch.md`). With the duty loops and a 9 um stage 6 pmos, one sampler lost
every window in seeds 2 and 8 of a 10-seed run outside the repository, because the rst latch's set pulse
ended before its q had crossed; the 12 um pmos mends both. In seed 9 of that run, which the 8 seeds of the
rows do not reach, the divider counted by five and the phases came at a 1.25 ns period: the divider's
speed at slow is short of 5 GHz without mismatch too (`doc/notes/clkgen-slow-divider.md`), so it stays with
the clk_fmax row.

## Causes

The sampling edge is the fall of `sample`. It leaves the local clock edge through a pulse stage, two buffer
inverters, the two NANDs of the share latch, the NAND that forms the sample window and three driver stages,
nine gates and about 600 ps at slow. Each gate's delay carries its own mismatch, so the four edges scatter
by 8 to 19 ps at slow against the 3 ps that the row and the interleave row's budget allow. A short path
from the clock edge to the bottom switch (a dynamic stage clocked by ck_e that discharges the sample driver's
input, with the latch only arming it) is the fix that the plan names. It is not built in this circuit.

The windows narrow by up to 8 ps under mismatch at slow because each is bounded by two latch edges whose
gates carry independent mismatch. The gain spread comes from transistor mismatch; capacitor mismatch alone
moved it by 0.02%.

## Short sampling path, first attempt

A bottom switch on a short clocked path cannot be combined with the latch chain that times the other
groups. The latch chain puts the sampling edge 356 ps after clks at fast and 482 ps at tt (about 700 ps at
slow by the nine gates' delay), while a dynamic stage on ck_e puts it 130 to 250 ps after clks. The C_SH
and slice share switches close a few tens of picoseconds after the rf switches open, so no choice of clock
edge keeps the sample and track windows above 180 ps and the slice share switches after the track end over
a spread of 350 ps.

The first attempt therefore timed every group from the clock. Each pulse stage exported its x node, and
each group had a dynamic window node that the pulse of its first edge set and that a stack of ck_e and the
x of its last edge cleared, held between edges by a weak inverter. The bottom switch was five gates from
clks instead of eleven, with both local clock stages doubled. `signoff sim signoff/livarix.toml
sampler_timing --samples 0` on a copy gave a shortest window of 189.4 and 206.5 ps, a share join of 170.7
and 203.4 ps, a sample lead of 39.4 and 22.7 ps, a transfer to reset gap of 11.2 and 2.6 ps and sampling
edges 0.17 and 0.05 ps off at tt and fast. At slow no edge was found: the x nodes reached only 0.5 to 0.7 V
of 1.08 V, because each clear stack added about 30 um of gate to its x, and clks swung only from 0.09 to
0.96 V under the doubled local buffer. A variant with 14 / 5 um x stages and the clock buffers at three
times still gave no edges at slow and a sample lead of 14.6 ps at fast. The trim step at fast rose from
0.2495 to 0.2522 % on the former trim bits, and the supply at tt fell by 0.8 mW. The attempt was not taken
into the circuit.

## Short sampling path, second attempt

The second attempt kept the pulse stages' x nodes free of the clears. Each pulse y drove one inverter,
whose high pulse cleared the windows of the group before, and a second one, whose low pulse set the
group's own windows a stage later. The local clock buffer kept its former sizes, so clks kept its former
load. The sampling edge then crossed seven gates from clks, and clks to the sample window node took about
247 ps at slow. Runs of the sampler timing deck through a harness that swapped in the candidate switches met
every nominal row at tt (shortest window 212.5 ps, share join 183.8 ps, sample lead 33.6 ps, transfer to
reset 18.0 ps, edges 0.03 ps off) and at fast (222.2, 194.7, 26.9, 10.4 ps and 0.03 ps). At slow the best
variant gave 184.1, 144.9, 59.8, 32.0 ps and 1.93 ps, so the share join row was missed, and the edges were
1.9 ps off before any mismatch.

The cause is the pulse stage's evaluation at slow. ck_1 opens the x pull-down 79 ps after ck_e rises, and
x must rise in a low half of about 107 ps, so any load added to y or ck_e left x at 0.90 to 1.03 V and no
sampling edge came out. A precharge just fast enough still left trk_y at 0.84 V at the next edge, and the
set pulse then overlapped the sampling clear by about 60 ps, which spread the edges with each sampler's
phase timing. The set pulse of the hold window lifted its node only to about 0.8 V at slow, so a weak
keeper let one sampler lose its join edge and a strong one fought the clear. The trim step at fast read
0.2525 % on the former trim bits. Mismatch seeds were not run, and the attempt was not taken into the
circuit. A dynamic sampling path at slow needs a pulse stage whose evaluation ck_1 does not cut short, for
example a third TSPC stage that holds y, before its clears can be made large.
