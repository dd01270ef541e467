# Lane bits changing in the share latches' aperture at slow

At slow the conversion gain was 3.5 dB below tt (-11.70 dB at LO 7 in the CI run of 09094b9, against the
row's -12 dB), and the signal-independent output differed between the four samplers.

Cause: the share, sign and tx latches of a sampler close when hold rises at the end of track at its switch
gates. The retimed windows put that edge about 590 ps after the share phase ph[k+1] at slow, against about
380 ps at tt and 250 ps at fast. The lane clock lclk[k] rose with ph[k+3], 500 ps after ph[k+1], so at
slow the lane's next bits changed 58 to 74 ps before the closing (58 ps in sampler 2, whose lane clock
follows the latest phase). The latches, which have no keeper, then held part-switched levels. In a copy of
the LO 7 deck that `signoff sim signoff/livarix.toml mixer --corner slow` wrote at commit 39bd222, run
30 ns with the RF source at 0 V, the sign latch moved 12 to 17 % of the swing and dummy group 4's latch
27 to 34 %, a share gate stayed between 10 and 90 % of vdd in up to 5 of 20 holds, and V(s) - V(b) as
transfer starts scattered by 4.4 to 7.8 mV about its fit. With every entry at +16 the four samplers read
4.36 to 4.42 mV and every edge agreed within 4 ps, so the switch timing and the shared nodes were not the
cause.

Fix: each lane clock driver takes the rail of the next lane, so lclk[k] rises with ph[k]. In the slow deck
the bits then changed 173 to 192 ps after the closing and 808 to 827 ps before the next one. At tt and fast
the closings were read in 11 ns copies of the same deck with the former lane clocks, and moving the launch
by 250 ps puts the bits about 400 and 534 ps after the closing and about 600 and 464 ps before the next
one; the fixed lane clocks were not run in those copies. In the same deck the four samplers' offsets then agreed
within 0.2 mV with a scatter of 0.30 to 0.35 mV, and the same table entries landed in each sampler. The
four whole mixer decks at slow with the lane clocks wired one phase later read a conversion gain of
-8.13 dB at LO 7 and -8.92 dB at LO 59, and a fixed tone of -45.1 and -25.0 dBc, against -37.4 and
-33.1 dBc before. The LO 59 figure had been better at slow only because the coefficients were latched
wrongly, and what remains is the fixed tone that tt and fast show as well.

The RTL testbenches clock the lanes the same way, so entry 0 is now captured 5.25 to 6.25 ns after the
release of rst_n. The logic under d_cosim switches 28 ps after lclk. The closings above are the times at which
the latches stop capturing, not a settle budget for the flow: a bit must arrive earlier by the latches' setup
time, which was not measured. The synthesised lanes arrive after the closings at every corner (rtl/README.md).
