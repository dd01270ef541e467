# Comparator offset above the area estimate

A clocked design with four 16 µm x 0.8 µm input devices (12.8 µm² each) was run over 20 mismatch seeds at
tt with mismatch on the input devices alone. The offset came to σ = 2.0 mV, against 1.23 mV from the kit's
threshold mismatch (2.2 mV·µm per device, four devices).

Cause: the kit also draws each device's length with σ = 2 nm whatever its area, which is 0.25% of the drain
current at L = 0.8 µm. With the gates near 0.14 V and the sources at vdd, the input devices run 0.6 V above
threshold, so Id/gm is about 0.3 V and each device adds about 0.8 mV. A larger area does not remove this
term, and a longer device is too slow to charge its drains in a 500 ps phase.

Fix: the input devices form a preamplifier biased from a 3 µA rppd reference, 3 µA in each device, where
they work in weak inversion with Id/gm near 40 mV. The length term then falls to about 0.1 mV per device.
Each input device is 26 µm x 1 µm (26 µm²) rather than the 13 µm² of the plan, because the threshold term
alone is 1.22 mV at 13 µm² and leaves nothing for the second stage, the latch and the sample spread of a
40-seed run. The preamplifier draws 26 µA from vdd all the time at tt (18 µA at slow, 34 µA at fast),
since the comparator has no enable. After a change of cmp_swap it needs 32 to 38 ns to settle within 5%,
so the calibration must wait at least 40 ns before its first comparison in a new order. Over 40 seeds
the bench now reads σ = 1.12 mV at tt and 1.02 mV at slow, 7.0 and 6.4 trim codes.
