# Sampler mismatch runs

`bench/sampler_match.sp` (one sampler, 8 cycles) and `bench/skew_match.sp` (clock generator and four
samplers, 6 ns) were run with `signoff sim ... --samples N` from a configuration outside the repository, on
the circuit before the last trim-bit change. They are not in the sign-off yet, for the reasons below.

| Figure | slow, 20 seeds | tt, 5 seeds |
|---|---|---|
| gain at +31 less +0 over the pin, sigma / mean | 1.44% (3 sigma near 23 trim codes) | 2.16% (near 30 codes) |
| trim step per seed | 0.178 to 0.192% | 0.215 to 0.218% |
| share-injection offset, slice weights | mean 0.30, sigma 0.26 | 1.0 to 2.6 |
| worst sampling-edge departure from a 250 ps grid | 4 of 20 seeds gave figures (3.2 to 10.8 ps) | mean 3.6 ps, about 3 ps sigma per edge |

Failures found: at slow, clks stops swinging under mismatch in 16 of 20 seeds (it spanned -0.05 to 0.81 V
in seed 1, and stayed flat in seed 7), so the samplers' local clocks never toggle; the nominal circuit
passes. This fits the duty sensitivity of the clks taper in `doc/notes/clkgen-sampler-clock.md`, and it is
not mended. The skew of about 3 ps sigma is six times the 0.5 ps the stretch rows need, because the sampling
edge passes through a pulse stage, a latch and four driver stages in each sampler. The gain spread comes
from transistor mismatch (capacitor mismatch alone moved it by 0.02%). The skew bench also takes about
200 CPU seconds a sample, over the 90 s aimed at for CI.
