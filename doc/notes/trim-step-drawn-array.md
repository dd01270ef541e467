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
