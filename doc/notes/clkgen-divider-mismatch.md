# Divider stopping under mismatch and clk4g duty at slow

## Failure

At slow the divider stopped in some mismatch seeds and whenever clk4g was a little off 50 % duty. The
clock generator bench `clkgen_match` (24 fixed seeds, loaded as in the top, clk4g through 50 Ω with 30 ps
edges, phases read at half supply from 4 to 8 ns) and the duty sweep `clkgen_duty` gave, on the former
clock generator (commit bf212c7, run with the benches of 949f9e7):

| Run | slow | ss, 1.08 V, 85 °C | tt | fast |
|---|---|---|---|---|
| Seeds dividing at 50 % duty | 22 of 24 | 19 of 24 | | |
| Seeds dividing at both 45 and 55 % | 0 of 24 | 0 of 24 | | |
| Duty range, no mismatch | 49 to 51 % | | 40 to 60 % | 40 to 60 % |

Failing seeds divided by five, stepped at 1.0 and 1.25 ns in turn, or held one phase pulsing at 2 GHz.

## Cause

Copies of the slow duty deck were run with the ring nodes saved (a working deck, not kept). At 50 % duty the
ring clock was high for 138 ps of the 250 ps period. A rail rose 111 to 123 ps after the clock edge and had
reached only 77 to 84 % of the supply when the clock fell, and the next flop's first node rose 63 to 65 ps
after the clock fell, of 112 ps. A falling rail floats while the clock is low, and the flops and gates that
it drives pulled it back up from 0.1 V to between 0.2 and 0.35 V. The ring therefore had about 12 ps of
high half to spare in all:

| clk4g duty | Ring clock high | What failed |
|---|---|---|
| 48 % | 125 ps | a rising rail reached 0.72 V at the clock fall; the ring divided by five |
| 50 % | 138 ps | nothing |
| 52 % | 151 ps | a falling rail stopped at 0.21 to 0.24 V, so the next first node reached 0.85 V |

The four input stages turned 1 % of clk4g duty into about 6.5 ps of ring clock high time, and their mismatch
and the flops' own moved the window by more than it held.

## Attempts

Each was run as a duty sweep at slow and at ss 85 °C in a copy of the clock generator.

- TSPC flops resized one stage at a time, the stacks of stages 2 and 3 reordered, and hold or
  cross-coupled keepers added to the rails: the window moved but stayed 3 to 6 % of duty wide, and several
  sizes started in the mode where each true rail equals its complement and one phase pulses at 2 GHz.
- Lighter decode gates (NAND 1 and 1.2 µm): the ring divided from 47 to 52 %, but the slower phase falls
  overlapped the next phase by 50 ps at slow.
- Static rings in place of the TSPC flops (C2MOS, transmission-gate and clocked set-reset latches at
  4 GHz, and a TSPC divide by two ahead of a latch pair at 2 GHz): each divided at tt and fast and missed at
  slow, for PMOS stacks too slow at slow, clock complements out of step with the clock, or two 2 GHz halves
  40 ps apart.

## Fix

The ring flops are kept, and three things are added.

- Input stage 2 is coupled in through 122 fF and biased through rhigh from the ring clock, three inversions
  on, so the ring clock's mean, and with it its duty, stays at the trip point of that stage. At slow the ring
  clock is now high for 135 ps at 40 % clk4g duty and 120 ps at 60 %.
- Each rail drives the next flop and a keeper only. The decode and lane gates read copies through two
  inverters (1 and 2 µm), and clks takes two lead stages (1 µm) so that the phase edges stay midway between
  clks edges. With 0.6 µm buffers one phase came out 146 ps wide in a mismatch seed.
- The pair keepers are 1.2 and 1.4 µm, which moves the complement rails' edges. With the former 0.8 and
  0.9 µm the earliest phase edge at slow came 75 ps after clks, against the row's 70 ps.

Runs of commit 949f9e7: the duty range is 40 to 60 %, the ends of the sweep, at tt, slow and fast, and
`clkgen_match` divides in 24 of 24 seeds at slow and at ss 85 °C at 45, 50 and 55 %, with the lowest phase
peak at 89.6 % of the supply. A design run of the same sizes in a copy, with junction areas written by a
script, also divided in all 48 seeds at 42 and 58 %.
Every clkgen, clkgen_start and sampler_timing row met before is met at the three corners. The clock
generator draws 6.26 mA at tt in the clkgen bench, against 5.96 mA before. f_max at slow stays 4 GHz.
