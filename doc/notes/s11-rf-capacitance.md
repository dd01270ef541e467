# S11 of -7.7 dB at 1.875 GHz

The s11 bench at tt gave -25.9 dB at 0.16 GHz, falling steadily to -7.7 dB at 1.875 GHz, against -8 dB. The
admittance at the pin holds 1.64 pF at every tone, with a conductance of 1.07 to 1.16 times 20 mS.

Cause: with 50 Ω and a shunt capacitance C, S11 at 1.9 GHz reaches -8 dB near C = 1.45 pF for this
conductance. The plan's budget allowed 1.6 pF at rf, which gives -7.3 to -7.9 dB there, not the -9 dB it
assumed. About 1 pF of the 1.64 pF is the tracking sampler's C_S, seen through its switches. The rest is the
pad model (100 fF), wire estimates (140 fF) and the junctions of 124 rf switches.

Attempts, each run with the s11 bench at the three corners (tt, slow, fast):
1. First cut: -7.7, -11.1 and -7.3 dB.
2. Every rf switch split into two fingers that share their rf diffusion, with the dummies' idle rf switches
   changed alike so that slice and dummy tops still match: -8.2, -12.3 and -7.7 dB. The pin capacitance at
   tt fell from 1.64 to 1.52 pF. At fast it is 1.65 pF (its capacitor corner and faster switches), with a
   conductance of 1.20 times 20 mS.

With the lane clocks moved to the start of reset as well, the CI run gave -8.25, -12.00 and -7.71 dB.

3. The unit capacitor cut from 39.1 to 30.5 fF (C_S from 1.21 to 0.94 pF), with C_SH, the IIR capacitors
   and the slice switches scaled with it, and the bench's tones moved to 62.5 MHz to 1.906 GHz after the
   lanes start. `signoff sim signoff/livarix.toml s11 --corner fast` on the schematic array gave -7.996 dB
   at 1.906 GHz, against -8 dB. The drawn array then adds about 2.4 fF to every slice top, about 75 fF at
   the pin while a sampler tracks.

A smaller C_S would meet the row, but the trim LSB is already the kit's smallest MIM (1.14 um wide, 1.3 um2
of area, 2.14 fF), and the drawn wiring raises the mean trim step by about 20%. Another 10% off C_S puts the
trim step above 0.25% at fast. The row stays pending after three attempts, with the figures of the
whole CI run in the README.
