# Top plates coupled to their neighbours

With the units 2.2 um apart, extraction showed 0.3 to 0.45 fF between the top plates of neighbouring units,
and 0.32 fF more to b on the four slices next to the end dummies (t2, t3, t6 and t7 at that time).

Cause: TopMetal1 plates face each other across the gap. In share an inactive slice or unused dummy floats, so
its coupling to a neighbour on s adds to the capacitance across s and b, while a neighbour that is also on s
adds nothing. The total therefore changed with the code, by up to about 20 fF for 60 neighbour pairs. The
end dummies' plates are on b, so the slices beside them saw more capacitance to b than the others.

Fix: a TopMetal1 shield on b runs between every pair of columns and between the two rows, 1.7 um from each
plate, with one TopVia1 to the bottom plate at each crossing. The pitch grew from 7.3 to 10.1 um and every
unit now sees the same shield on three sides. Extraction gives each of the 62 units 2.07 fF to b and 0.34 fF
to substrate and no coupling to another top plate. A wider gap helps little (1.84 fF to b at 2.5 um, 1.68 fF
at 3.5 um), so 1.7 um was kept.
