# Phase edges against the sampler clock

Each sampler retimes its four phase inputs with TSPC flip-flops clocked by clks, so every phase edge must
reach the samplers well away from a rising edge of clks. The clkgen bench prints the delay of every phase
edge (rise and fall, all four phases, at vdd/2) after the clks rise before it, as
`phase_after_clks_min_ps` and `phase_after_clks_max_ps`. The target is 70 to 180 ps at every corner.

## Failure

With clks taken from buffer2 through two inverters, the phase edges fell 4 to 229 ps after the clks rise
at tt, so the rises sat on the clks edge. At slow clks swung only from 0.2 to 1.0 V, and the samplers'
local buffers in the bench did not toggle at all.

Cause: the phases leave the ring clock through the TSPC flop, the NAND decode and three inverters, about
250 ps at tt and 390 ps at slow, while clks left clk4g after four stages. The difference scales with the
corner, so no fixed stage count from clk4g can hold the edges in a 110 ps band.

## Fix

clks is taken from the ring clock through nine inverters. It is then inverted and about as late as the
phase path, so the phase edges fall near the middle of the clks period and move with it over the corners.

| Corner | min ps | max ps | clks duty % |
|---|---|---|---|
| tt | 107.3 | 135.6 | 53.0 |
| slow | 104.4 | 162.7 | 51.3 |
| fast | 118.0 | 133.3 | 52.3 |
| ss, 1.08 V, 85 C | 119.8 | 168.2 | |
| ff, 1.08 V, 85 C | 115.5 | 142.0 | |
| ff, 1.32 V, -40 C | 116.1 | 132.6 | |

The spread at slow is mostly the non-overlap between one phase's fall and the next phase's rise (31 ps).
The ss MOS with bcs passives and the ff MOS with wcs passives gave the slow and fast figures exactly,
because the clock generator and its bench hold no rppd or cap_cmim.

## Caveat at slow

At slow (ss, 1.08 V, -40 C) a 4 GHz inverter stage with a fanout above about 2 loses swing, and a
taper of such stages magnifies a duty error by about four. A 3% error at the taper input made clks stop
toggling. The taper of clks therefore grows by less than two per stage, and one 2.55 um pmos early in
the chain sets the duty near 50% at slow. Between 2.45 and 2.75 um that width moved the clks duty at
slow from 47% to 57%, and the bench's model of a local buffer (2/4 um into 6/12 um and four flop clocks)
then went from 35% to 78% duty. The samplers' own local buffers need the same care, and
`clks_duty_pct` and `clks_swing_pct` are printed so that a lost clks shows.
