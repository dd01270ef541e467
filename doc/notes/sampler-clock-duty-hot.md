# Sampling edges that follow the phases at ss, 1.08 V, 85 °C

At the crossing (ss, wcs, 1.08 V, 85 °C) the sampler timing bench read a shortest window of 178.6 ps and
sampling edges 259.4, 242.2, 244.0 and 254.4 ps apart (`signoff sim signoff/livarix.toml sampler_timing
--corner slow --at temp=85`), against 183.0 ps and 1.4 ps at the slow corner (-40 °C).

## Cause

The same deck with the pulse stages' nodes saved showed that the spacing follows the phases from the
clock generator, which rose 152.8 to 169.2 ps after a clks rise there and were 194 to 231 ps wide, and not
clks, whose rises were 249.7 to 250.3 ps apart. The local clock buffer was skewed (ick2 p 15 um, n 5.8 um)
to lengthen the high half of ck_e at slow; at 85 °C that made ck_e high for 163 ps of 250 (65%), so the
pulse stages' x node, which may only rise while ck_e is low, had 87 ps. It reached 0.83 to 0.92 V by the
next ck_e rise, depending on when the phase came, and y fell 49 ps after that rise instead of 37, by an
amount that followed the phase. x left at 0.15 V after its fall also let the share pulse stages of
samplers 2 and 3 dip briefly on the following edge.

## Attempts

Each with `signoff sim signoff/livarix.toml sampler_timing` on a copy of the repository.

| Change | slow, -40 °C: window / edges ps | ss, 85 °C: window / edges ps |
|---|---|---|
| as drawn before: ick2 p 15 / n 5.8 um | 183.0 / 1.44 | 178.6 / 9.44 |
| A: ick2 p 11 / n 6.4 um | share windows lost in every sampler | 184.3 / 0.97 |
| B: pulse stage pull-up xpa, xpb 6 to 8 um | not run | 175.0 / 15.1 |
| C: ick2 p 13 / n 6.0 um | 183.4 / 2.15 | 184.2 / 2.05 |

B loads ck_e more and slows its fall, so the x node gets less time. C is kept. It costs gain at slow: the
mixer bench at slow read cg_7_db -11.71 dB with C against -11.27 dB as drawn before (both at a 5 ps step),
0.29 dB inside the -12 dB limit, with cg_flat 0.08 dB; at tt and fast the windows moved by under 0.2 ps. It passes both, with little
margin on either side: the pulse stage needs a long ck_e high half to set its latch at -40 °C and a long
low half to raise x at 85 °C. A pulse stage whose x does not wait for the clock's low half, or a clks
whose duty holds at 50% over temperature so that the buffer needs no skew, would widen that window.
