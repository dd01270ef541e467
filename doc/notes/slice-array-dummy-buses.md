# Dummy buses outweighed their units

The first slice array joined each dummy group inside the cell with a TopMetal2 bus along a 21 um channel
between the two rows. Extraction gave every dummy net far more wiring than a slice: 12.6 fF to b and
substrate on the single unit of d0, 7.2 fF on d1, 11.5 fF on d2, 18.8 fF on d3 and 45.6 fF on d4, with 15
to 30 fF more between neighbouring buses. A slice carried 1.3 fF. Dummies worth 31 − m units join s in
share, so the capacitance across s and b moved by up to 54 fF (3.6%) with the code, and by 11 fF between
odd and even magnitudes from d0 alone.

Cause: a bus that reaches units spread for common centroid runs the length of the array, whatever the group's
size, and each bus sat beside two others and the rows' bottom plates.

Fix: every dummy unit has the strap and label of a slice, and the sampler joins each group at its switches,
as it already wires each slice to its own. The configuration lists d1 to d4 as joined, so LVS and extraction
take their labelled pieces as one net. Each dummy unit now extracts to the same 2.07 fF to b and 0.34 fF to
substrate as each slice, and the channel is gone.
