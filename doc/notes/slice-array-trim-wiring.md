# Trim LSB above its window after extraction

The first extracted slice array gave a trim LSB of 4.8 to 5.4 fF across the corners, against 2.99 fF on the
schematic and a window of 2.3 to 3.7 fF.

Cause: tr0 carried 2.1 fF of wiring. Its 2 um strap crossed a bottom plate that spanned the whole trim
column (0.87 fF to b), and the plates of sh and tr1 sat 2 um away (1.0 fF together).

Fix: each trim capacitor keeps only its own 0.6 um bottom plate margin, joined to b by Metal5 on the side
away from its strap, and its strap is 1.64 um wide and ends 1.6 um past the MIM. Trim capacitors stand
5 um apart. tr0 now carries 0.61 fF, and the first code step at sh is 3.60 fF at tt (3.87 at slow, 3.32 at
fast). The window in fF was also the wrong figure, because the capacitor corners move every MIM by 10%
while the trim step depends on the ratio of the LSB to C_S. The row holds that ratio to 0.19 to 0.31%,
which is the specification's 0.15 to 0.25% step with C_SH + C_P at 0.25 C_S. The array meets it with 0.276
to 0.284%.

The wiring is not proportional to the bit weight (0.61, 0.63, 0.84, 1.17, 1.41 and 3.02 fF for tr0 to tr5),
so the step from code 31 to 32 is about 1.4 fF, or 0.4 LSB. The trim stays monotonic. The schematic's trim
sides were solved without this wiring. The LSB grows by 20% and C_S by 6% on the extracted array, so the
trim bench's step at fast (0.245% on the schematic) is expected to pass 0.25%, and the sides must be solved
again with the wiring.
