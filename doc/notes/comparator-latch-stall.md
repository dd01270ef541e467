# Comparator that did not decide at the slow corner

The first comparator bench ran the first StrongARM (two 4 µm x 0.8 µm PMOS pairs, 2 µm PMOS and 1 µm NMOS
cross pairs) at ±1 mV with the inputs at 0.14 V. At the end of a 500 ps high phase outp and outn were
13 to 29 mV apart at tt and 2.6 mV apart at slow, so q kept its old state. At fast outp won at both signs.
Resizing the pairs to 13 µm² and the cross pairs to 4 µm and 2 µm left the slow corner at 0.2 mV.

Cause: the outputs rise together until both cross pairs conduct, and there the latch rests near 0.51 V.
At slow (mos_ss, 1.08 V, -40 C) the threshold of both device types is 0.52 V at L = 0.13 µm, and an
inverter of 2 µm devices biased at that point from 1.05 V carries 2 µA with 55 µS of gm in each device.
With about 15 fF on each output the latch regenerates with a time constant near 140 ps. The large input
devices made it worse. When the clocked tail rose, their channel charge pulled the internal nodes to
-0.4 V, where a junction clamped them for about 150 ps.

Fix: the input devices are no longer in the latch, which now sees 14 to 16 mV for each mV at the input
after two static gain stages (see comparator-length-mismatch.md). Its input and cross-coupled PMOS share
the clocked tail, so regeneration starts at full gate drive. Its devices use L = 0.25 µm, where the
reverse short-channel effect lowers the threshold to 0.45 V at slow and doubles gm at the resting point.
The comparator bench now reads decide_ok = 1 at all three corners, and q settles 344 ps after the clock
at tt, 506 ps at slow and 266 ps at fast, within the 1 ns cycle in which the logic reads it.
