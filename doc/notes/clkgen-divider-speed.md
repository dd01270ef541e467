# Faster divider first stage, three attempts

The divider must turn the phases one-hot and in order up to 5 GHz at slow (row clk_fmax). The figures
below are f_max_ghz from the clkgen bench at slow, tt and fast, with the clock generator of
clkgen-sampler-clock.md as the starting point (4, 6 and 7 GHz).

| Attempt | Change | slow | tt | fast |
|---|---|---|---|---|
| 1 | first TSPC stage wider: pmos 5 and 4 um, nmos 2 um | 0 | 6 | 7 |
| 2 | second and output stages wider: 6 um clocked nmos, 6 um output pmos, 3 um output stack | 0 | 6 | 7 |
| 3 | ring clock duty balanced with a 15 um nmos in the last clock stage | 4 | 6 | 7 |

Cause: at slow the ring clock is high for 138 ps of each 250 ps period and, at 4.5 GHz, for 129 ps of 222
ps. The 93 ps left low is then too short for the first TSPC stage, whose node rc_x changed only once in a
nanosecond, and the ring skips states. Attempt 1 broke the ring itself at 4 GHz: ring0 changed four times
per nanosecond instead of twice. Attempt 2 kept the ring counting, but the stronger output stages moved a
rail away from its complement, and the phases came out 76 ps wide with 103 ps gaps (track_ps and
nonoverlap_ps at slow). Attempt 3 shortened the high half at 4.5 GHz from 130 to 125 ps only, and an
18 um nmos stopped the ring at 4 GHz at slow.

Fix: none of the three. The clock generator keeps its flops, and clk_fmax stays pending at 4.0 GHz at
slow. A clock with a corrected duty at slow, or a divider that evaluates on both clock levels, is still
untried.
