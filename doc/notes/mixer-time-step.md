# Whole-circuit benches lost sampler windows at slow to a 20 ps time step

The CI run of f589d7c read cg_7_db -15.01 dB and cg_flat 4.41 dB at slow (limits -12 to -7 and +-1.5), with
a fixed tone at LO 7 of -14.2 dBc. The same commit gave -9.86 dB at slow a day before, and `signoff sim
signoff/livarix.toml mixer --corner slow` on a fresh clone gave the CI's figures again.

## Cause

The two runs of the gain pair (RF at 0 and 180 degrees) should differ only in the RF. At slow their sampler
supply currents did not agree: in 2 ns pieces of the LO 7 pair the correlation of i(vsup) fell to between
-0.42 and 0.3 in a third of the pieces, against 1.00 in every piece at tt; the clock generator's current
agreed (0.97 or more). A split of the sampler supply by device group, from 5 to 9 ns, showed whole windows
(sample, track, hold, transfer and reset drivers) firing in one run and not in the other.

Whole-circuit decks from `livarix/chip.py` ran `tran 20p`, so the largest time step was 20 ps, and the
signoff header sets `xtrtol=7`. At that step the samplers' local 4 GHz clock (ck_e) came out with high
times of 104 to 149 ps at slow, and 11 to 12 of 13 track, hold, reset and sample windows per sampler in
16 ns (10 ps step), 18 to 19 of 23 in 26 ns (20 ps step). With a 5 ps step (or 2 ps), every one of the
13 (23) windows came, ck_e high times lay within 140.7 to 141.9 ps (139.5 to 139.8 at 2 ps), and the four
sampling edges were 248.7 to 250.6 ps apart. The sampler timing bench already ran at 5 ps, which is why its
rows passed at slow while the mixer failed.

Runs (LO 7, RF at 0 degrees, slow, the deck that `signoff sim ... mixer --corner slow` wrote, with more
saves): 16 ns at 10 ps and 5 ps; 26 ns at 20 ps and 2 ps.

## Fix

`chip.deck` now runs the whole circuit with a 5 ps step, for the mixer and S11 benches. The mixer at slow
then took 34.6 CPU seconds a simulated nanosecond (22.0 at 20 ps). The supply currents of the RF pair agreed
in every 4 ns piece (correlation 1.000), and `signoff sim signoff/livarix.toml mixer --corner slow` read
cg_7_db -11.27 dB, cg_flat -0.07 dB, fixed_tone_7 -45.1 dBc and fixed_tone_59 -22.0 dBc. The slow gain of
-9.86 dB in the earlier CI run was an artefact of the same step, and so were the swings of the slow
figures between commits. The true slow gain is 0.73 dB inside its limit of -12 dB.
