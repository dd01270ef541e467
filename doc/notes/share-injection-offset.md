# Offset of 6 slice weights in V(s) - V(b)

The trim bench reads V(s) - V(b) at the end of share. At every code it holds a constant of 16.6 mV at tt
(6.4 slice weights), 5.8 at slow and 7.7 at fast. The sign swap in transfer flips it, so the signed weights
of +0 and -0 differ by about 12.7 slice weights, and weight_err_lsb reads 4.9 at tt.

Cause: charge of the 31 share switches (active slices and used dummies) that turn on at the share edge lands
on s and not on b. The count of switches that close is the same for every code, so the term does not depend
on the magnitude, and the unsigned weights stay within 0.11 LSB of a straight line (0.22 at slow).

Fix so far: a 77.5 um balance device on b cut the offset from 15 to 6.4 slice weights. In the mixer the term
follows the sign sequence, and for odd LO settings part of it falls on the IF bin: the whole circuit at tt
read a fixed tone of -12.9 dBc at LO 59 with 25 mV on the pin (RF phase inverted, half the sum of the two
outputs), and -40.1 dBc at LO 7.

Attempts after the timing rework, each with a short copy of the trim deck holding codes +0 and +31 on the
schematic array (V(s) - V(b) as the C_SH switch opens, over one slice step):

1. Balance 62 um (the share switches' own width after the capacitor scaling): +8.3 slice weights at tt.
2. Balance 124 um: -0.15 at tt, -0.31 at fast, -0.79 at slow. The device also adds gate capacitance on
   b while it is on, which costs 3.7% of the sampler's gain (0.33 dB).
3. Balance 121 um, the middle of the corners' best sizes, which move by about 5 um from slow to fast. The
   trim bench on the drawn array read -0.83 slice weights at slow.

The charge the balance device draws tracks the share switches' own at every corner, but the bottom and s
ground switches' charge at the sampling edge does not, so one fixed size cannot hold the offset under
0.3 slice weight at slow and fast together. The fixed tone row stays pending where it misses, with the
figures of the whole CI run in the README. A switch on b that mirrors each share switch on its own join
line, or a share that moves s and b symmetrically, would remove the cause rather than balance it.

The whole circuit then read a fixed tone on the IF bin at LO 59 of -25.8, -5.4 and -24.6 dBc at tt, slow and
fast (CI run of 16285b8), and -51.3, -14.3 and -68.5 dBc at LO 7. That is more signal-independent output
than the trim bench's offset of a slice weight or less explains, above all at slow. Its cause is not found
yet. The next runs should save V(s) - V(b) of all four samplers in the whole circuit at slow, and check that
the lanes' bits are settled at each sampler's hold edge, which the retimed windows moved later than before.

With the 5 ps step, the samplers' rebalanced local clock and the clock generator's duty loops, the mixer
at slow read -33.1 dBc at LO 59 and -37.4 dBc at LO 7 (own run of `signoff sim signoff/livarix.toml mixer
--corner slow`). With the third power attempt's sample and hold drivers (commit 0ea3b75, since taken back,
`doc/notes/power-over-limit.md`) it read -23.3 and -23.4 dBc; the CI run of 303cdf2 on those drivers read
-46.9 dBc at tt and -33.4 dBc at fast at LO 59, against -26.1 and -24.9 dBc in the CI run of 09094b9 on the
committed drivers. The strength of the sample and hold drivers thus moves the fixed tone by 8 to 21 dB,
in opposite directions at slow and at tt, which points at the edges of the bottom and C_SH switches rather
than at the share switches alone; the two groups were not run apart for the fixed tone. The runs below were made on the lighter drivers. The half sum of the RF pair at LO 7 holds 0.47, 0.22 and 0.15 mV at bins 1, 3 and 5 of the 32 ns
table period, against 3.4 mV at bin 7. A sign-following offset equal in the four samplers would put 0.0035
of the bin 7 part on bin 1, not 0.14. Since the LO 7 table's second half is the first half negated, an
offset that is an odd function of the coefficient and differs between samplers puts energy on every odd
bin, so the offset differs between the four samplers at slow, or depends on more than the sign.

A copy of the LO 7 deck that `signoff sim signoff/livarix.toml mixer --corner slow` wrote, with the RF source
at 0 V, ran 30 ns with V(s) - V(b) and the hold gate of each sampler saved. V(s) - V(b) 20 ps before the
hold gate falls, over the 20 holds of each sampler after 10 ns, fitted as a + b times the magnitude + d times
the sign bit (the entries placed by matching the sign bit to the LO 7 table, which agreed in every hold):

| Sampler | a (mV) | b (mV a slice) | d (mV) | residual sigma (mV) |
|---|---|---|---|---|
| 0 | -2.94 | -0.688 | 0.80 | 1.35 |
| 1 | -2.26 | -0.818 | 1.44 | 3.24 |
| 2 | -10.73 | -0.484 | -0.25 | 5.21 |
| 3 | -2.26 | -0.769 | -0.56 | 2.48 |

Most of the offset grows with the number of slices in use, so it follows the coefficient and lands on the LO
bin, not on the IF. The part that does not, a, is four times larger in sampler 2 than in the others, and
sampler 2 also leaves the largest residual. A fixed offset that differs between samplers moves part of the
sign pattern's 23rd and 25th harmonics onto bin 1 through the four-sampler period. Why sampler 2 differs,
with the same netlist as the others and only its phases rotated, is not found yet; its share and hold
edges against its neighbours' transfers are the next thing to read.

The offset that differed between the samplers at slow came from the lane bits, not from the switch edges:
at slow they changed 58 to 74 ps before the share latches closed, least of all in sampler 2. The lane
clocks now rise one phase later (`doc/notes/lane-bits-in-latch-aperture.md`). With that change the four
samplers' offsets agree within 0.2 mV at slow, and the mixer decks at slow read a fixed tone of -25.0 dBc
at LO 59 and -45.1 dBc at LO 7, close to the tt and fast figures. What remains at LO 59 is the
sign-following share offset that the balance device leaves. In the same runs the transfer gate passes
50 % about 13 ps before the C_SH gate falls below 20 %, in all four samplers alike, which was not run
apart.
