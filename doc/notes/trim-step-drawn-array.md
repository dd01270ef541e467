# Trim step over its row on the drawn array

With the slice array simulated from its extracted netlist, the trim bench read a mean step of 0.2495% at tt
(CI run of 16285b8), and near 0.27% at fast by the ratio of the earlier corners, against 0.25%.

Cause: the drawn straps and shields add 0.6 to 3.0 fF to each trim bit and about 2.4 fF to every unit, so
the mean trim step grew by about 20% against the schematic's. After the capacitor unit was scaled for the
input match, the LSB was already the kit's smallest MIM (1.14 um wide, 1.3 um2, 2.14 fF) and could not
shrink further.

Fix: bits 1 to 5 were cut to 2^j times 1.65 fF, leaving the LSB at 2.14 fF. The mean step fell to 0.2175,
0.1888 and 0.2494% at tt, slow and fast (`signoff sim signoff/livarix.toml trim --corner C` on the drawn
array), and the LSB is 0.3 of a step large. The fast corner has little margin left, and the ff crossings were
not rerun with these bits.

The crossings then read 0.2605 % at (ff, bcs, 1.32 V, -40 °C) (`bench/crossings.py --only trim`, own run on
515764d), and lighter sample drivers raised the fast corner to 0.2585 % (CI run of 303cdf2, taken back,
`doc/notes/power-over-limit.md`). Over the corners, the crossings and the mismatch seeds the step spans
0.178 % (slow, a mismatch seed) to 0.2605 % (the ff crossing), a ratio of 1.46 against the 1.67 that the
limits allow, so the range fits only if it is centred. Scaling every step by 0.92 would give 0.164 to
0.240 %, 0.014 and 0.010 % inside the limits. With the LSB held at the kit's smallest MIM, that means bits 1
to 5 at 2^j times about 1.52 fF and an LSB 1.4 steps large; an LSB of two smallest MIMs in series (about
1.07 fF with the middle node's parasitic to add) would keep it near one step. Not drawn yet: the array must
then pass DRC and LVS again and the trim bench be run at every corner and crossing.

Second fix: bits 1 to 5 are now 2^j times 1.47 fF, with the LSB still at 2.14 fF (1.46 steps). The mean
step fell by only 5 to 6%, since the drawn wiring and the trim switches' own capacitance do not scale with
the bits (at fast about 0.138 % of the 0.2495 % stays whatever the unit). Own runs on the drawn array,
`signoff sim signoff/livarix.toml trim --corner C`: 0.2054, 0.1756 and 0.2373 % at tt, slow and fast.
`bench/crossings.py --only trim` gave 0.1704, 0.2091, 0.2484, 0.1918 and 0.2125 % at (ss, wcs, 1.08 V,
85 °C), (ff, bcs, 1.08 V, 85 °C), (ff, bcs, 1.32 V, -40 °C), (ss, bcs, 1.08 V, -40 °C) and (ff, wcs,
1.32 V, 85 °C), every one inside its row. The 20 mismatch seeds of `sampler_match` at slow gave steps of
0.1686 to 0.1803 % and a gain spread of 1.450 % (sigma over mean).

The unit has little room either way. Above about 1.49 fF the (ff, bcs, 1.32 V, -40 °C) crossing leaves
its row. Below about 1.43 fF the slow corner's step falls under 3 x 1.45 / 25 = 0.174 %, and 25 trim codes
no longer cover three sigma of the samplers' gain spread. The gain spread rows now take their limits from
these steps (0.0146 at slow, 0.0171 at tt).
