# Sampler clock under mismatch

## Failure

Under transistor mismatch at slow (ss, 1.08 V, -40 °C) clks stopped swinging in 16 of 20 seeds of
the former skew bench (clock generator and four samplers, `doc/notes/sampler-mismatch.md`), so the samplers' local clocks never toggled. The
nominal circuit passed.

## Cause

clks is taken from the ring clock through nine inverters (cs0 to cs8). The duty of every node of that chain
was read over the same 20 seeds at slow in a deck with the clock generator, 120 fF on clks and copies of
the four samplers' local clock buffers and pulse stages (a working deck, not kept). The spread grows along
the chain, and the swing is lost where the duty passes about 35/65%:

| Node | Mean duty % | Sigma % | Range % | Seeds below 90% swing |
|---|---|---|---|---|
| clock (ring clock) | 55.9 | 1.7 | 53.0 to 59.3 | 0 |
| clks_1 | 55.4 | 1.9 | 52.4 to 59.3 | 0 |
| clks_3 | 52.1 | 2.5 | 47.6 to 57.7 | 0 |
| clks_4 | 48.6 | 3.1 | 41.2 to 53.8 | 0 |
| clks_5 | 51.8 | 4.4 | 44.4 to 62.4 | 0 |
| clks_6 | 47.8 | 6.6 | 30.9 to 58.3 | 1 |
| clks_7 | 54.4 | 10.9 | 39.7 to 89.5 | 1 |
| clks | 46.2 | 10.5 | 26.3 to 65.2 | 6 |
| ck_e (sampler 0) | 52.1 | 13.8 | 34.9 to 73.3 | 15 |

The error starts at the ring clock (1.7% sigma), and each stage from clks_4 on multiplies it by 1.25 to
1.65. From clks_4 on the 10 to 90% edges take 50 to 60 ps against a 125 ps half period, so no node settles
before the next edge, a short half starts its return from short of the rail and ends early, and the next
stage sees a still shorter half. The fanout stays below two, so it is the edge rate and not the taper that
magnifies the error. The local buffers add the same effect once more.

## Fix

Two stages of the chain now hold the duty. The input of stage 2 (restore_early) is coupled from clks_1
through a 75 fF MIM capacitor and biased through 13 kohm of rhigh from clks_4, three inversions on. No DC
current leaves that node, so the loop moves its bias until the mean of clks_4, and so its duty, sits at the
trip point of stage 2 whatever duty arrives. Stage 6 (restore_late) does the same from clks through 122 fF
and 7 kohm, so the duty of clks is set by the trip point of stage 6. Each loop spans three stages, because
an odd count gives negative feedback and a seven-stage loop rang (the coupled node swung 0.25 V at
0.8 GHz). Both capacitors are five or more times the gate they drive, so the coupled node swings 80 to
110% of vdd. Each resistor gives about 1 ns with its capacitor, and both loops settle within 2 ns of a
supply ramp. From a supply held at vdd from t = 0 (as in the former skew bench) the coupled nodes start
at mid-rail and ck_e is whole only from about 4 ns at slow, so that bench no longer gives figures in its
6 ns.

The stage 6 pmos was first 9 um, which put clks at 48.5% at slow. The whole-sampler mismatch run below then
lost every window of one sampler in seed 2: the rst latch's set pulse (shr_p, about 130 ps at slow) ended
before the latch's heavily loaded q had crossed, rst_q peaked at 0.77 V and the hold never came. The pulses
last while ck_e is high, and the new clks edges had shortened the high half of ck_e by about 6 ps at slow
(124.4 ps low against 118.6 ps with the former chain). With a 12 um pmos clks sits at 49.8% at slow and
52.2% at tt, seeds 2 and 8 keep every window, and at (ss, 1.08 V, 85 °C), where ck_e's low half must let
the pulse stages' x node rise, the low half is 122 ps against 98 ps with the former chain.

The bench loads of clks in `bench/clkgen.sp` and `bench/clkgen_start.sp` now have the sizes of the
sampler's local clock buffer and the inverted-clock gates of its four pulse stages.

## Results

Own runs of `signoff sim signoff/livarix.toml BENCH --corner X` (schematic, stage 6 pmos 12 um; the
sampler timing rows on the committed sample and hold drivers; the former chain in brackets, from the CI
run of 515764d):

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| clks_duty_pct | 45 to 55 | 52.2 | 49.8 | 51.9 |
| clks_swing_pct | ≥ 90 | 104.3 | 94.6 | 104.1 |
| phase_after_clks_min_ps | ≥ 70 | 105.4 | 91.8 | 123.3 |
| phase_after_clks_max_ps | ≤ 180 | 133.4 | 150.6 | 138.3 |
| track_ps | 150 to 240 | 222.0 | 190.0 | 235.2 |
| nonoverlap_ps | ≥ 10 | 23.1 | 33.3 | 12.4 |
| lclk_skew_ps | ≤ 40 | 10.0 | 30.2 | 4.4 |
| f_max_ghz | ≥ 5 | 6 | 4 | 7 |
| start_cycles_max | ≤ 12 | 3 | 8 | 3 |
| idd_ma | | 5.96 | 4.73 | 6.98 |
| window_min_ps (sampler timing) | ≥ 180 | 214.0 (213.97) | 182.7 (183.4) | 219.3 (219.13) |
| edge_spacing_err_ps (sampler timing) | ≤ 3 | 0.015 (0.018) | 1.62 (2.15) | 0.03 (0.036) |

At (ss, 1.08 V, 85 °C) (`--at temp=85`) the sampler timing bench reads a shortest window of 183.5 ps and
edges 1.59 ps off (184.2 and 2.05 before).

Under mismatch, the sampler timing rows' 8 seeds at slow (`signoff sim signoff/livarix.toml sampler_timing
--corner slow`, on the third power attempt's drivers, since taken back) kept every window of the four
samplers in every seed, so clks and the local clocks swung in
all of them; their duty was not read there. The windows and sampling edges that those rows still miss come
from the latches and the nine-gate sampling path, not from clks (`doc/notes/sampler-mismatch.md`).
