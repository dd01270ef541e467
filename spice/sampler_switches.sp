* Sampler switches and gate drivers

* One slice: rf, share and reset switches, and the latching share driver
.subckt slice_switches rf t s b track reset en hold hold_n vdd vss
* 71 um on rf in all, in two fingers that share their rf diffusion to halve the rf junction
xrf rf track t vss sg13_lv_nmos w=2.3u l=0.13u ng=2 as=0.782p ad=0.437p ps=5.96u pd=3.06u
xshare t join s vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xreset t reset b vss sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
* clocked inverter, transparent while hold is low
xlp1 lp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlp2 latch hold lp vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xln2 latch hold_n ln vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xln1 ln en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* join = en and hold
xgp1 gp latch vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xgp2 join hold_n gp vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xgn1 join latch vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgn2 join hold_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends slice_switches

* Clocked pulse stage: the first two stages of a TSPC flip-flop. y falls on a rising clock
* edge at which d is low and rises again when the clock falls, and it never dips on an edge
* at which d is high, because x then holds its discharge path off. The inverted clock (one
* stage earlier) opens the x pull-down, so d may change while the clock is high.
.subckt pulse d ck ckb y vdd vss
xpa s1 d vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xpb x ck s1 vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xna x d sx vss sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xnx sx ckb vss vss sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xpc y ck vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnb y x s2 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xnc s2 ck vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
.ends pulse

.subckt sampler_switches rf outp outn trk shr xfr rst clk
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30
+ dm0 dm1 dm2 dm3 dm4 sign tx trim0 trim1 trim2 trim3 trim4 trim5
+ s b t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ d0 d1 d2 d3 d4 sh tr0 tr1 tr2 tr3 tr4 tr5 vdd vss

* local clock buffer
* Fanout two keeps a full swing at 4 GHz at the slow corner. The second stage is skewed to lengthen the
* high half of ck_e, which sets the pulse width below at -40 C, but not so far that the low half, in which
* the pulse stages' x must rise, gets too short at 85 C (p 13 / n 6.0 um, doc/notes/sampler-clock-duty-hot.md).
xick1n ck_1 clk vss vss sg13_lv_nmos w=4.6u l=0.13u ng=2 as=1.564p ad=0.874p ps=10.56u pd=5.36u
xick1p ck_1 clk vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xick2n ck_e ck_1 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xick2p ck_e ck_1 vdd vdd sg13_lv_pmos w=13u l=0.13u ng=3 as=3.12p ad=3.12p ps=18.77u pd=18.77u

* local phase buffers
* One inverter each, so a pulse stage sees the phase before its window inverted and low on the
* clock edge that starts the window. The clock generator sets the phase edges against clks.
xiptrkn trk_n trk vss vss sg13_lv_nmos w=1.43u l=0.13u as=0.4862p ad=0.4862p ps=3.54u pd=3.54u
xiptrkp trk_n trk vdd vdd sg13_lv_pmos w=3.57u l=0.13u as=1.214p ad=1.214p ps=7.82u pd=7.82u
xipshrn shr_n shr vss vss sg13_lv_nmos w=1.43u l=0.13u as=0.4862p ad=0.4862p ps=3.54u pd=3.54u
xipshrp shr_n shr vdd vdd sg13_lv_pmos w=3.57u l=0.13u as=1.214p ad=1.214p ps=7.82u pd=7.82u
xipxfrn xfr_n xfr vss vss sg13_lv_nmos w=1.43u l=0.13u as=0.4862p ad=0.4862p ps=3.54u pd=3.54u
xipxfrp xfr_n xfr vdd vdd sg13_lv_pmos w=3.57u l=0.13u as=1.214p ad=1.214p ps=7.82u pd=7.82u
xiprstn rst_n rst vss vss sg13_lv_nmos w=1.43u l=0.13u as=0.4862p ad=0.4862p ps=3.54u pd=3.54u
xiprstp rst_n rst vdd vdd sg13_lv_pmos w=3.57u l=0.13u as=1.214p ad=1.214p ps=7.82u pd=7.82u

* window pulses
* Each pulse falls on the clock edge that starts its window and lasts while the clock is high.
* Two inverters buffer it for the latches, so the pulse stage stays small and fast at slow.
xpltrk rst_n ck_e ck_1 trk_y vdd vss pulse
xpbtrk1n trk_y1 trk_y vss vss sg13_lv_nmos w=1.29u l=0.13u as=0.4386p ad=0.4386p ps=3.26u pd=3.26u
xpbtrk1p trk_y1 trk_y vdd vdd sg13_lv_pmos w=3.21u l=0.13u as=1.091p ad=1.091p ps=7.1u pd=7.1u
xpbtrk2n trk_p trk_y1 vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpbtrk2p trk_p trk_y1 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xplshr trk_n ck_e ck_1 shr_y vdd vss pulse
xpbshr1n shr_y1 shr_y vss vss sg13_lv_nmos w=1.29u l=0.13u as=0.4386p ad=0.4386p ps=3.26u pd=3.26u
xpbshr1p shr_y1 shr_y vdd vdd sg13_lv_pmos w=3.21u l=0.13u as=1.091p ad=1.091p ps=7.1u pd=7.1u
xpbshr2n shr_p shr_y1 vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpbshr2p shr_p shr_y1 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xplxfr shr_n ck_e ck_1 xfr_y vdd vss pulse
xpbxfr1n xfr_y1 xfr_y vss vss sg13_lv_nmos w=1.29u l=0.13u as=0.4386p ad=0.4386p ps=3.26u pd=3.26u
xpbxfr1p xfr_y1 xfr_y vdd vdd sg13_lv_pmos w=3.21u l=0.13u as=1.091p ad=1.091p ps=7.1u pd=7.1u
xpbxfr2n xfr_p xfr_y1 vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpbxfr2p xfr_p xfr_y1 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xplrst xfr_n ck_e ck_1 rst_y vdd vss pulse
xpbrst1n rst_y1 rst_y vss vss sg13_lv_nmos w=1.29u l=0.13u as=0.4386p ad=0.4386p ps=3.26u pd=3.26u
xpbrst1p rst_y1 rst_y vdd vdd sg13_lv_pmos w=3.21u l=0.13u as=1.091p ad=1.091p ps=7.1u pd=7.1u
xpbrst2n rst_p rst_y1 vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpbrst2p rst_p rst_y1 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* window levels
* Each pulse sets a latch whose output _q falls two NAND delays after its own clock edge, and the
* pulse two edges later resets it. Only the falls are used below, each a clock edge through the same
* two gates, and the latches hold every level between edges.
xlstrkpa trk_s trk_p vdd vdd sg13_lv_pmos w=4.29u l=0.13u as=1.459p ad=1.459p ps=9.26u pd=9.26u
xlstrkpb trk_s trk_q vdd vdd sg13_lv_pmos w=4.29u l=0.13u as=1.459p ad=1.459p ps=9.26u pd=9.26u
xlstrkna trk_s trk_p lstrk_m vss sg13_lv_nmos w=3.43u l=0.13u as=1.166p ad=1.166p ps=7.54u pd=7.54u
xlstrknb lstrk_m trk_q vss vss sg13_lv_nmos w=3.43u l=0.13u as=1.166p ad=1.166p ps=7.54u pd=7.54u
xlqtrkpa trk_q xfr_p vdd vdd sg13_lv_pmos w=4.57u l=0.13u as=1.554p ad=1.554p ps=9.82u pd=9.82u
xlqtrkpb trk_q trk_s vdd vdd sg13_lv_pmos w=4.57u l=0.13u as=1.554p ad=1.554p ps=9.82u pd=9.82u
xlqtrkna trk_q xfr_p lqtrk_m vss sg13_lv_nmos w=3.66u l=0.13u as=1.244p ad=1.244p ps=8u pd=8u
xlqtrknb lqtrk_m trk_s vss vss sg13_lv_nmos w=3.66u l=0.13u as=1.244p ad=1.244p ps=8u pd=8u
xlsshrpa shr_s shr_p vdd vdd sg13_lv_pmos w=4.29u l=0.13u as=1.459p ad=1.459p ps=9.26u pd=9.26u
xlsshrpb shr_s shr_q vdd vdd sg13_lv_pmos w=4.29u l=0.13u as=1.459p ad=1.459p ps=9.26u pd=9.26u
xlsshrna shr_s shr_p lsshr_m vss sg13_lv_nmos w=3.43u l=0.13u as=1.166p ad=1.166p ps=7.54u pd=7.54u
xlsshrnb lsshr_m shr_q vss vss sg13_lv_nmos w=3.43u l=0.13u as=1.166p ad=1.166p ps=7.54u pd=7.54u
xlqshrpa shr_q rst_p vdd vdd sg13_lv_pmos w=4.29u l=0.13u as=1.459p ad=1.459p ps=9.26u pd=9.26u
xlqshrpb shr_q shr_s vdd vdd sg13_lv_pmos w=4.29u l=0.13u as=1.459p ad=1.459p ps=9.26u pd=9.26u
xlqshrna shr_q rst_p lqshr_m vss sg13_lv_nmos w=3.43u l=0.13u as=1.166p ad=1.166p ps=7.54u pd=7.54u
xlqshrnb lqshr_m shr_s vss vss sg13_lv_nmos w=3.43u l=0.13u as=1.166p ad=1.166p ps=7.54u pd=7.54u
xlsxfrpa xfr_s xfr_p vdd vdd sg13_lv_pmos w=4.29u l=0.13u as=1.459p ad=1.459p ps=9.26u pd=9.26u
xlsxfrpb xfr_s xfr_q vdd vdd sg13_lv_pmos w=4.29u l=0.13u as=1.459p ad=1.459p ps=9.26u pd=9.26u
xlsxfrna xfr_s xfr_p lsxfr_m vss sg13_lv_nmos w=3.43u l=0.13u as=1.166p ad=1.166p ps=7.54u pd=7.54u
xlsxfrnb lsxfr_m xfr_q vss vss sg13_lv_nmos w=3.43u l=0.13u as=1.166p ad=1.166p ps=7.54u pd=7.54u
xlqxfrpa xfr_q trk_p vdd vdd sg13_lv_pmos w=4.64u l=0.13u as=1.578p ad=1.578p ps=9.96u pd=9.96u
xlqxfrpb xfr_q xfr_s vdd vdd sg13_lv_pmos w=4.64u l=0.13u as=1.578p ad=1.578p ps=9.96u pd=9.96u
xlqxfrna xfr_q trk_p lqxfr_m vss sg13_lv_nmos w=3.71u l=0.13u as=1.261p ad=1.261p ps=8.1u pd=8.1u
xlqxfrnb lqxfr_m xfr_s vss vss sg13_lv_nmos w=3.71u l=0.13u as=1.261p ad=1.261p ps=8.1u pd=8.1u
xlsrstpa rst_s rst_p vdd vdd sg13_lv_pmos w=4.29u l=0.13u as=1.459p ad=1.459p ps=9.26u pd=9.26u
xlsrstpb rst_s rst_q vdd vdd sg13_lv_pmos w=4.29u l=0.13u as=1.459p ad=1.459p ps=9.26u pd=9.26u
xlsrstna rst_s rst_p lsrst_m vss sg13_lv_nmos w=3.43u l=0.13u as=1.166p ad=1.166p ps=7.54u pd=7.54u
xlsrstnb lsrst_m rst_q vss vss sg13_lv_nmos w=3.43u l=0.13u as=1.166p ad=1.166p ps=7.54u pd=7.54u
xlqrstpa rst_q shr_p vdd vdd sg13_lv_pmos w=8.29u l=0.13u ng=2 as=2.819p ad=1.575p ps=17.94u pd=9.05u
xlqrstpb rst_q rst_s vdd vdd sg13_lv_pmos w=8.29u l=0.13u ng=2 as=2.819p ad=1.575p ps=17.94u pd=9.05u
xlqrstna rst_q shr_p lqrst_m vss sg13_lv_nmos w=6.63u l=0.13u ng=2 as=2.254p ad=1.26p ps=14.62u pd=7.39u
xlqrstnb lqrst_m rst_s vss vss sg13_lv_nmos w=6.63u l=0.13u ng=2 as=2.254p ad=1.26p ps=14.62u pd=7.39u

* window starts
* A window runs from the rise of its own _a to the fall of the next _q. The lightly loaded inverter
* between them is the gap after the group before, a fraction of a stage at every corner.
xatrkn trk_a trk_q vss vss sg13_lv_nmos w=1.29u l=0.13u as=0.4386p ad=0.4386p ps=3.26u pd=3.26u
xatrkp trk_a trk_q vdd vdd sg13_lv_pmos w=3.21u l=0.13u as=1.091p ad=1.091p ps=7.1u pd=7.1u
* the rf switches start a little after the sampler's other groups, once reset has opened
xatrk2n trk_at trk_q vss vss sg13_lv_nmos w=0.51u l=0.13u as=0.1734p ad=0.1734p ps=1.7u pd=1.7u
xatrk2p trk_at trk_q vdd vdd sg13_lv_pmos w=1.29u l=0.13u as=0.4386p ad=0.4386p ps=3.26u pd=3.26u
xashrn shr_a shr_q vss vss sg13_lv_nmos w=0.57u l=0.13u as=0.1938p ad=0.1938p ps=1.82u pd=1.82u
xashrp shr_a shr_q vdd vdd sg13_lv_pmos w=1.43u l=0.13u as=0.4862p ad=0.4862p ps=3.54u pd=3.54u
xaxfrn xfr_a xfr_q vss vss sg13_lv_nmos w=3.43u l=0.13u as=1.166p ad=1.166p ps=7.54u pd=7.54u
xaxfrp xfr_a xfr_q vdd vdd sg13_lv_pmos w=8.57u l=0.13u ng=2 as=2.914p ad=1.628p ps=18.5u pd=9.33u
* reset waits about one stage, so transfer is off before reset shorts the output
xarstn rst_a rst_q vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xarstp rst_a rst_q vdd vdd sg13_lv_pmos w=1.86u l=0.13u as=0.6324p ad=0.6324p ps=4.4u pd=4.4u

* late track end and hold start
* An always-on transmission gate delays the track end past the sampling edge. The hold start has
* an inverter of its own at a fanout near four, so the slice share switches close about one stage
* after the rf switches open. The C_SH switch can close as soon as s is released.
xtgtrkn shr_q vdd shr_qd vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtgtrkp shr_q vss shr_qd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* the C_SH switch opens a little later, so it stays with the slice share switches at slow
xtgshrn xfr_q vdd xfr_qd vss sg13_lv_nmos w=1.3u l=0.13u as=0.442p ad=0.442p ps=3.28u pd=3.28u
xtgshrp xfr_q vss xfr_qd vdd sg13_lv_pmos w=1.3u l=0.13u as=0.442p ad=0.442p ps=3.28u pd=3.28u
xsholdn shr_h shr_q vss vss sg13_lv_nmos w=0.86u l=0.13u as=0.2924p ad=0.2924p ps=2.4u pd=2.4u
xsholdp shr_h shr_q vdd vdd sg13_lv_pmos w=2.14u l=0.13u as=0.7276p ad=0.7276p ps=4.96u pd=4.96u

* Every gate is four stages after its window starts: a NAND that forms the window, an inverter,
* a NAND that gates it with its bit (or an inverter), and the driver, at fanouts of 2.5 and 3.

* sample (bottom switch and s ground), ends at the sampling edge
xsmp1pa sample_1 trk_a vdd vdd sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xsmp1pb sample_1 shr_q vdd vdd sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xsmp1na sample_1 trk_a smp1_m vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsmp1nb smp1_m shr_q vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsmp2n sample_2 sample_1 vss vss sg13_lv_nmos w=2.51u l=0.13u as=0.8534p ad=0.8534p ps=5.7u pd=5.7u
xsmp2p sample_2 sample_1 vdd vdd sg13_lv_pmos w=6.29u l=0.13u ng=2 as=2.139p ad=1.195p ps=13.94u pd=7.05u
xsmp3n sample_n sample_2 vss vss sg13_lv_nmos w=6.29u l=0.13u ng=2 as=2.139p ad=1.195p ps=13.94u pd=7.05u
xsmp3p sample_n sample_2 vdd vdd sg13_lv_pmos w=15.71u l=0.13u ng=4 as=4.163p ad=2.985p ps=25.68u pd=17.23u
* 55 um: 165 fF of bottom switch and wire at fanout 3
xsmp4n sample sample_n vss vss sg13_lv_nmos w=15.71u l=0.13u ng=4 as=4.163p ad=2.985p ps=25.68u pd=17.23u
xsmp4p sample sample_n vdd vdd sg13_lv_pmos w=39.29u l=0.13u ng=10 as=8.644p ad=7.465p ps=51.55u pd=43.09u
cw_sample sample vss 20f

* track (rf switches)
xtrk1pa track_1 trk_at vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtrk1pb track_1 shr_qd vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtrk1na track_1 trk_at trk1_m vss sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xtrk1nb trk1_m shr_qd vss vss sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xtrk2n track_2 track_1 vss vss sg13_lv_nmos w=1.97u l=0.13u as=0.6698p ad=0.6698p ps=4.62u pd=4.62u
xtrk2p track_2 track_1 vdd vdd sg13_lv_pmos w=4.93u l=0.13u as=1.676p ad=1.676p ps=10.54u pd=10.54u
xtrk3n track_n track_2 vss vss sg13_lv_nmos w=4.91u l=0.13u as=1.669p ad=1.669p ps=10.5u pd=10.5u
xtrk3p track_n track_2 vdd vdd sg13_lv_pmos w=12.29u l=0.13u ng=3 as=2.95p ad=2.95p ps=17.83u pd=17.83u
* 43 um: 31 rf switches and wire, 130 fF
xtrk4n track track_n vss vss sg13_lv_nmos w=12.29u l=0.13u ng=3 as=2.95p ad=2.95p ps=17.83u pd=17.83u
xtrk4p track track_n vdd vdd sg13_lv_pmos w=30.71u l=0.13u ng=8 as=6.987p ad=5.835p ps=42.03u pd=33.75u
cw_track track vss 30f

* share (C_SH switch)
xshr1pa share_1 shr_a vdd vdd sg13_lv_pmos w=1.14u l=0.13u as=0.3876p ad=0.3876p ps=2.96u pd=2.96u
xshr1pb share_1 xfr_qd vdd vdd sg13_lv_pmos w=1.14u l=0.13u as=0.3876p ad=0.3876p ps=2.96u pd=2.96u
xshr1na share_1 shr_a shr1_m vss sg13_lv_nmos w=0.91u l=0.13u as=0.3094p ad=0.3094p ps=2.5u pd=2.5u
xshr1nb shr1_m xfr_qd vss vss sg13_lv_nmos w=0.91u l=0.13u as=0.3094p ad=0.3094p ps=2.5u pd=2.5u
xshr2n share_2 share_1 vss vss sg13_lv_nmos w=1.14u l=0.13u as=0.3876p ad=0.3876p ps=2.96u pd=2.96u
xshr2p share_2 share_1 vdd vdd sg13_lv_pmos w=2.86u l=0.13u as=0.9724p ad=0.9724p ps=6.4u pd=6.4u
xshr3n share_n share_2 vss vss sg13_lv_nmos w=2.29u l=0.13u as=0.7786p ad=0.7786p ps=5.26u pd=5.26u
xshr3p share_n share_2 vdd vdd sg13_lv_pmos w=5.71u l=0.13u as=1.941p ad=1.941p ps=12.1u pd=12.1u
xshr4n share share_n vss vss sg13_lv_nmos w=4.29u l=0.13u as=1.459p ad=1.459p ps=9.26u pd=9.26u
xshr4p share share_n vdd vdd sg13_lv_pmos w=10.71u l=0.13u ng=3 as=2.57p ad=2.57p ps=15.72u pd=15.72u
cw_share share vss 15f

* hold, from the end of track to the end of transfer
* The slice share switches follow hold_n through their own NOR, so hold_n is the third stage.
xhold1pa hold_1 shr_h vdd vdd sg13_lv_pmos w=7.14u l=0.13u ng=2 as=2.428p ad=1.357p ps=15.64u pd=7.9u
xhold1pb hold_1 rst_q vdd vdd sg13_lv_pmos w=7.14u l=0.13u ng=2 as=2.428p ad=1.357p ps=15.64u pd=7.9u
xhold1na hold_1 shr_h hold1_m vss sg13_lv_nmos w=5.71u l=0.13u as=1.941p ad=1.941p ps=12.1u pd=12.1u
xhold1nb hold1_m rst_q vss vss sg13_lv_nmos w=5.71u l=0.13u as=1.941p ad=1.941p ps=12.1u pd=12.1u
xhold2n hold_2 hold_1 vss vss sg13_lv_nmos w=7.14u l=0.13u ng=2 as=2.428p ad=1.357p ps=15.64u pd=7.9u
xhold2p hold_2 hold_1 vdd vdd sg13_lv_pmos w=17.86u l=0.13u ng=4 as=4.733p ad=3.393p ps=28.91u pd=19.38u
* 62 um: 62 latches and NORs, the hold driver and wire, 185 fF
xhold3n hold_n hold_2 vss vss sg13_lv_nmos w=17.71u l=0.13u ng=4 as=4.693p ad=3.365p ps=28.68u pd=19.23u
xhold3p hold_n hold_2 vdd vdd sg13_lv_pmos w=44.29u l=0.13u ng=11 as=9.019p ad=9.019p ps=52.8u pd=52.8u
xhold4n hold hold_n vss vss sg13_lv_nmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
xhold4p hold hold_n vdd vdd sg13_lv_pmos w=30u l=0.13u ng=8 as=6.825p ad=5.7p ps=41.14u pd=33.04u
cw_hold hold vss 15f
cw_hold_n hold_n vss 30f

* transfer window, gated by sign and tx below
xxfr1pa transfer_1 xfr_a vdd vdd sg13_lv_pmos w=5.86u l=0.13u as=1.992p ad=1.992p ps=12.4u pd=12.4u
xxfr1pb transfer_1 rst_q vdd vdd sg13_lv_pmos w=5.86u l=0.13u as=1.992p ad=1.992p ps=12.4u pd=12.4u
xxfr1na transfer_1 xfr_a xfr1_m vss sg13_lv_nmos w=4.69u l=0.13u as=1.595p ad=1.595p ps=10.06u pd=10.06u
xxfr1nb xfr1_m rst_q vss vss sg13_lv_nmos w=4.69u l=0.13u as=1.595p ad=1.595p ps=10.06u pd=10.06u
xxfr2n transfer_w transfer_1 vss vss sg13_lv_nmos w=9u l=0.13u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u
xxfr2p transfer_w transfer_1 vdd vdd sg13_lv_pmos w=14.57u l=0.13u ng=4 as=3.861p ad=2.768p ps=23.97u pd=16.09u

* reset
xrst1pa reset_1 rst_a vdd vdd sg13_lv_pmos w=3.07u l=0.13u as=1.044p ad=1.044p ps=6.82u pd=6.82u
xrst1pb reset_1 trk_q vdd vdd sg13_lv_pmos w=3.07u l=0.13u as=1.044p ad=1.044p ps=6.82u pd=6.82u
xrst1na reset_1 rst_a rst1_m vss sg13_lv_nmos w=2.46u l=0.13u as=0.8364p ad=0.8364p ps=5.6u pd=5.6u
xrst1nb rst1_m trk_q vss vss sg13_lv_nmos w=2.46u l=0.13u as=0.8364p ad=0.8364p ps=5.6u pd=5.6u
xrst2n reset_2 reset_1 vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrst2p reset_2 reset_1 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=3 as=2.4p ad=2.4p ps=14.77u pd=14.77u
xrst3n reset_n reset_2 vss vss sg13_lv_nmos w=7.71u l=0.13u ng=2 as=2.621p ad=1.465p ps=16.78u pd=8.47u
xrst3p reset_n reset_2 vdd vdd sg13_lv_pmos w=19.29u l=0.13u ng=5 as=4.244p ad=4.244p ps=25.35u pd=25.35u
* 79 um: 200 fF of reset switches and wire, with a wide pull-up for the slow corner
xrst4n reset reset_n vss vss sg13_lv_nmos w=28u l=0.13u ng=7 as=5.92p ad=5.92p ps=34.96u pd=34.96u
xrst4p reset reset_n vdd vdd sg13_lv_pmos w=60u l=0.13u ng=15 as=12p ad=12p ps=70u pd=70u
cw_reset reset vss 30f

* bottom and s grounds
* 140 um: 5 ohm
xbottom b sample vss vss sg13_lv_nmos w=140u l=0.13u ng=8 as=31.85p ad=26.6p ps=178.6u pd=143u
xbottomr b reset vss vss sg13_lv_nmos w=32u l=0.13u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u
xstrack s sample vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsreset s reset vss vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* slices
xslice0 rf t0 s b track reset en0 hold hold_n vdd vss slice_switches
xslice1 rf t1 s b track reset en1 hold hold_n vdd vss slice_switches
xslice2 rf t2 s b track reset en2 hold hold_n vdd vss slice_switches
xslice3 rf t3 s b track reset en3 hold hold_n vdd vss slice_switches
xslice4 rf t4 s b track reset en4 hold hold_n vdd vss slice_switches
xslice5 rf t5 s b track reset en5 hold hold_n vdd vss slice_switches
xslice6 rf t6 s b track reset en6 hold hold_n vdd vss slice_switches
xslice7 rf t7 s b track reset en7 hold hold_n vdd vss slice_switches
xslice8 rf t8 s b track reset en8 hold hold_n vdd vss slice_switches
xslice9 rf t9 s b track reset en9 hold hold_n vdd vss slice_switches
xslice10 rf t10 s b track reset en10 hold hold_n vdd vss slice_switches
xslice11 rf t11 s b track reset en11 hold hold_n vdd vss slice_switches
xslice12 rf t12 s b track reset en12 hold hold_n vdd vss slice_switches
xslice13 rf t13 s b track reset en13 hold hold_n vdd vss slice_switches
xslice14 rf t14 s b track reset en14 hold hold_n vdd vss slice_switches
xslice15 rf t15 s b track reset en15 hold hold_n vdd vss slice_switches
xslice16 rf t16 s b track reset en16 hold hold_n vdd vss slice_switches
xslice17 rf t17 s b track reset en17 hold hold_n vdd vss slice_switches
xslice18 rf t18 s b track reset en18 hold hold_n vdd vss slice_switches
xslice19 rf t19 s b track reset en19 hold hold_n vdd vss slice_switches
xslice20 rf t20 s b track reset en20 hold hold_n vdd vss slice_switches
xslice21 rf t21 s b track reset en21 hold hold_n vdd vss slice_switches
xslice22 rf t22 s b track reset en22 hold hold_n vdd vss slice_switches
xslice23 rf t23 s b track reset en23 hold hold_n vdd vss slice_switches
xslice24 rf t24 s b track reset en24 hold hold_n vdd vss slice_switches
xslice25 rf t25 s b track reset en25 hold hold_n vdd vss slice_switches
xslice26 rf t26 s b track reset en26 hold hold_n vdd vss slice_switches
xslice27 rf t27 s b track reset en27 hold hold_n vdd vss slice_switches
xslice28 rf t28 s b track reset en28 hold hold_n vdd vss slice_switches
xslice29 rf t29 s b track reset en29 hold hold_n vdd vss slice_switches
xslice30 rf t30 s b track reset en30 hold hold_n vdd vss slice_switches

* dummy group 0
* idle, matches the slice top
xrfd0 vss vss d0 vss sg13_lv_nmos w=2.3u l=0.13u ng=2 as=0.782p ad=0.437p ps=5.96u pd=3.06u
xshared0 d0 joind0 s vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xresetd0 d0 reset b vss sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xlp1d0 lpd0 dm0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlp2d0 latchd0 hold lpd0 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xln2d0 latchd0 hold_n lnd0 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xln1d0 lnd0 dm0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgp1d0 gpd0 latchd0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xgp2d0 joind0 hold_n gpd0 vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xgn1d0 joind0 latchd0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgn2d0 joind0 hold_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* dummy group 1
xrfd1 vss vss d1 vss sg13_lv_nmos w=4.6u l=0.13u ng=4 as=1.219p ad=0.874p ps=9.02u pd=6.12u
xshared1 d1 joind1 s vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xresetd1 d1 reset b vss sg13_lv_nmos w=3.2u l=0.13u as=1.088p ad=1.088p ps=7.08u pd=7.08u
xlp1d1 lpd1 dm1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlp2d1 latchd1 hold lpd1 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xln2d1 latchd1 hold_n lnd1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xln1d1 lnd1 dm1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgp1d1 gpd1 latchd1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xgp2d1 joind1 hold_n gpd1 vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xgn1d1 joind1 latchd1 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xgn2d1 joind1 hold_n vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* dummy group 2
xrfd2 vss vss d2 vss sg13_lv_nmos w=9.2u l=0.13u ng=8 as=2.093p ad=1.748p ps=15.14u pd=12.24u
xshared2 d2 joind2 s vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xresetd2 d2 reset b vss sg13_lv_nmos w=6.4u l=0.13u ng=2 as=2.176p ad=1.216p ps=14.16u pd=7.16u
xlp1d2 lpd2 dm2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlp2d2 latchd2 hold lpd2 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xln2d2 latchd2 hold_n lnd2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xln1d2 lnd2 dm2 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xgp1d2 gpd2 latchd2 vdd vdd sg13_lv_pmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
xgp2d2 joind2 hold_n gpd2 vdd sg13_lv_pmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
xgn1d2 joind2 latchd2 vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xgn2d2 joind2 hold_n vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* dummy group 3
xrfd3 vss vss d3 vss sg13_lv_nmos w=18.4u l=0.13u ng=16 as=3.841p ad=3.496p ps=27.38u pd=24.48u
xshared3 d3 joind3 s vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xresetd3 d3 reset b vss sg13_lv_nmos w=12.8u l=0.13u ng=4 as=3.392p ad=2.432p ps=21.32u pd=14.32u
xlp1d3 lpd3 dm3 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlp2d3 latchd3 hold lpd3 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xln2d3 latchd3 hold_n lnd3 vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xln1d3 lnd3 dm3 vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xgp1d3 gpd3 latchd3 vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=2 as=3.264p ad=3.264p ps=20.56u pd=20.56u
xgp2d3 joind3 hold_n gpd3 vdd sg13_lv_pmos w=9.6u l=0.13u ng=2 as=3.264p ad=3.264p ps=20.56u pd=20.56u
xgn1d3 joind3 latchd3 vss vss sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xgn2d3 joind3 hold_n vss vss sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u

* dummy group 4
xrfd4 vss vss d4 vss sg13_lv_nmos w=36.8u l=0.13u ng=32 as=7.337p ad=6.992p ps=51.86u pd=48.96u
xshared4 d4 joind4 s vss sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xresetd4 d4 reset b vss sg13_lv_nmos w=25.6u l=0.13u ng=8 as=5.824p ad=4.864p ps=35.64u pd=28.64u
xlp1d4 lpd4 dm4 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlp2d4 latchd4 hold lpd4 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xln2d4 latchd4 hold_n lnd4 vss sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xln1d4 lnd4 dm4 vss vss sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xgp1d4 gpd4 latchd4 vdd vdd sg13_lv_pmos w=19.2u l=0.13u ng=3 as=4.352p ad=4.352p ps=26.96u pd=26.96u
xgp2d4 joind4 hold_n gpd4 vdd sg13_lv_pmos w=19.2u l=0.13u ng=3 as=4.352p ad=4.352p ps=26.96u pd=26.96u
xgn1d4 joind4 latchd4 vss vss sg13_lv_nmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
xgn2d4 joind4 hold_n vss vss sg13_lv_nmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u

* share injection balance
* the share switches pull channel charge from s as they close, and this device pulls charge from b
* on the same edge. 121 um leaves -0.1 to +0.3 slice weights of offset in V(s) - V(b) over the corners
* (62 um left 8.3 at tt); the best size moves by about 5 um from slow to fast.
xbalance b hold b vss sg13_lv_nmos w=121u l=0.13u ng=61 as=23.29p ad=23.29p ps=146.5u pd=146.5u

* sharing capacitor switches
xshs sh share s vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u
xshr sh reset b vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* trim switches
xtrim0 tr0 trim0 sh vss sg13_lv_nmos w=0.375u l=0.13u as=0.128p ad=0.128p ps=1.43u pd=1.43u
xtrim1 tr1 trim1 sh vss sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
xtrim2 tr2 trim2 sh vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xtrim3 tr3 trim3 sh vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xtrim4 tr4 trim4 sh vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xtrim5 tr5 trim5 sh vss sg13_lv_nmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* sign and transfer latches
xlp1tx lptx tx vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlp2tx latch_tx hold lptx vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xln2tx latch_tx hold_n lntx vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xln1tx lntx tx vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlp1sg lpsg sign vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlp2sg latch_sign hold lpsg vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xln2sg latch_sign hold_n lnsg vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xln1sg lnsg sign vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xisignn sign_q latch_sign vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xisignp sign_q latch_sign vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* steering
xstep1 stem latch_tx vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xstep2 straight_on sign_q stem vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsten1 straight_on latch_tx vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsten2 straight_on sign_q vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcrep1 crem latch_tx vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcrep2 cross_on latch_sign crem vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcren1 cross_on latch_tx vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcren2 cross_on latch_sign vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* transfer gate drivers
* 24 um pull-down: the transfer switches open fast, ahead of reset
xstrnp1 straight_n straight_on vdd vdd sg13_lv_pmos w=14.3u l=0.13u ng=4 as=3.79p ad=2.717p ps=23.57u pd=15.82u
xstrnp2 straight_n transfer_w vdd vdd sg13_lv_pmos w=20u l=0.13u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
xstrnn1 strnm straight_on vss vss sg13_lv_nmos w=11.4u l=0.13u ng=3 as=2.736p ad=2.736p ps=16.64u pd=16.64u
xstrnn2 straight_n transfer_w strnm vss sg13_lv_nmos w=11.4u l=0.13u ng=3 as=2.736p ad=2.736p ps=16.64u pd=16.64u
xistrn straight straight_n vss vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
xistrp straight straight_n vdd vdd sg13_lv_pmos w=36u l=0.13u ng=9 as=7.44p ad=7.44p ps=43.72u pd=43.72u
xcrsnp1 cross_n cross_on vdd vdd sg13_lv_pmos w=14.3u l=0.13u ng=4 as=3.79p ad=2.717p ps=23.57u pd=15.82u
xcrsnp2 cross_n transfer_w vdd vdd sg13_lv_pmos w=20u l=0.13u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
xcrsnn1 crsnm cross_on vss vss sg13_lv_nmos w=11.4u l=0.13u ng=3 as=2.736p ad=2.736p ps=16.64u pd=16.64u
xcrsnn2 cross_n transfer_w crsnm vss sg13_lv_nmos w=11.4u l=0.13u ng=3 as=2.736p ad=2.736p ps=16.64u pd=16.64u
xicrsn cross cross_n vss vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
xicrsp cross cross_n vdd vdd sg13_lv_pmos w=36u l=0.13u ng=9 as=7.44p ad=7.44p ps=43.72u pd=43.72u
* wire estimates
cw_straight straight vss 20f
cw_cross cross vss 20f

* sign swap
* 64 um: 11 ohm into the output
xxsp s straight outp vss sg13_lv_nmos w=64u l=0.13u ng=4 as=16.32p ad=16.32p ps=98.04u pd=98.04u
xxbn b straight outn vss sg13_lv_nmos w=64u l=0.13u ng=4 as=16.32p ad=16.32p ps=98.04u pd=98.04u
xxsn s cross outn vss sg13_lv_nmos w=64u l=0.13u ng=4 as=16.32p ad=16.32p ps=98.04u pd=98.04u
xxbp b cross outp vss sg13_lv_nmos w=64u l=0.13u ng=4 as=16.32p ad=16.32p ps=98.04u pd=98.04u

* wire estimates
cw_rf rf vss 25f
* s bus; b's wiring is the slice array's own and comes with its extracted netlist
cw_s s vss 20f

.ends sampler_switches
