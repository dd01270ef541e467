# Comparator kickback on the IIR nodes

In the first comparator bench at tt, the rise of cmp_clk lifted the gates of the input pairs from 0.14 V to
0.32 V and ap itself by 40 mV. The gates then fell back over the next 400 ps. With 13 µm² input devices the
gates rose by 0.25 V.

Cause: the clocked tail of the input pairs swings from about 0.3 V in reset to 1.1 V, and the inversion
charge of the input devices moves onto their gates. The IIR nodes hold 5.5 pF between ap and an but only
about 100 fF to ground, so a common-mode charge moves them almost freely. The input devices then lose
about 0.2 V of gate drive just when they have to decide.

Fix: the input devices are a static preamplifier and no longer switch. During a decision, ap now
moves by less than 1 mV in common mode at every corner, and the A minus B input by at most 15 µV.
