* Clock generator

.subckt clkgen clk4g ph0 ph1 ph2 ph3 lclk0 lclk1 lclk2 lclk3 clks vdd vss

* Input buffer
xmn_in1 buffer1 clk4g vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 4.5 um of gate: about 8 fF on clk4g
xmp_in1 buffer1 clk4g vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u

* Ring clock duty loop
* Stage 2 is coupled in through a MIM cap and biased through rhigh from the ring clock, three
* inversions on, so the mean of the ring clock, and with it its duty, sits at the trip point of
* stage 2 whatever the duty of clk4g. Without it the four stages magnify a clk4g duty error about
* three times at slow, where the ring flops leave a window of about 25 ps in the high half.
xc_ring buffer1 restore_ring cap_cmim w=9u l=9u $ 122 fF, about 1 ns with the resistor at slow
xr_ring clock restore_ring vss rhigh w=0.5u l=1.5u b=0 $ 5 kohm at tt, 8 kohm at slow; a slower loop delays the ring's start at slow
xmn_in2 buffer2 restore_ring vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u
xmp_in2 buffer2 restore_ring vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 as=1.36p ad=1.36p ps=9.36u pd=9.36u

* Buffer to the ring clock
xmn_in3 buffer3 buffer2 vss vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xmp_in3 buffer3 buffer2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 as=2.72p ad=2.72p ps=18.72u pd=18.72u
xmn_in4 clock buffer3 vss vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.72p ad=2.72p ps=18.72u pd=18.72u $ fanout 1.5 into 44 um of clocked gates; a smaller stage stops the ring at slow
xmp_in4 clock buffer3 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 as=5.44p ad=5.44p ps=34.72u pd=34.72u

* Sampler clock
* clks is taken from the ring clock through eleven stages, so that it is inverted and as late as the
* phase edges, which then fall midway between its rising edges at every corner. The two lead stages
* stand for the rail buffers on the phase path. At slow a 4 GHz stage magnifies a duty error, so
* stages 2 and 6 hold the duty: each is coupled in through a MIM cap and biased through rhigh from the
* output three stages on, which keeps the mean of that output, and so its duty, at the trip point of
* the coupled stage whatever the duty that arrives.
xmn_csa clks_lead1 clock vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, so clks falls a little later than the phases at slow
xmp_csa clks_lead1 clock vdd vdd sg13_lv_pmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
xmn_csb clks_lead2 clks_lead1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_csb clks_lead2 clks_lead1 vdd vdd sg13_lv_pmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
xmn_cs0 clks_0 clks_lead2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmp_cs0 clks_0 clks_lead2 vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmn_cs1 clks_1 clks_0 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmp_cs1 clks_1 clks_0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Early duty loop, clks_4 onto the input of stage 2
xc_early clks_1 restore_early cap_cmim w=7u l=7u $ 75 fF: restore_early swings 90% of clks_1
xr_early clks_4 restore_early vss rhigh w=0.5u l=4u b=0 $ 13 kohm at tt, 19 kohm at slow: about 1 ns with the cap
xmn_cs2 clks_2 restore_early vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmp_cs2 clks_2 restore_early vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_cs3 clks_3 clks_2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmp_cs3 clks_3 clks_2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_cs4 clks_4 clks_3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_cs4 clks_4 clks_3 vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
xmn_cs5 clks_5 clks_4 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmp_cs5 clks_5 clks_4 vdd vdd sg13_lv_pmos w=4.2u l=0.13u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u

* Late duty loop, clks onto the input of stage 6
xc_late clks_5 restore_late cap_cmim w=9u l=9u $ 122 fF, five times the gate of stage 6
xr_late clks restore_late vss rhigh w=0.5u l=2u b=0 $ 7 kohm at tt, 10 kohm at slow
xmn_cs6 clks_6 restore_late vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=1.7p ps=11.36u pd=11.36u
xmp_cs6 clks_6 restore_late vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3 as=2.72p ad=2.72p ps=17.36u pd=17.36u $ the trip point sets the clks duty, and with it the high half of ck_e that the pulses last
xmn_cs7 clks_7 clks_6 vss vss sg13_lv_nmos w=9.5u l=0.13u ng=3 as=2.153p ad=2.153p ps=14.03u pd=14.03u
xmp_cs7 clks_7 clks_6 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xmn_cs8 clks clks_7 vss vss sg13_lv_nmos w=20u l=0.13u ng=5 as=4.08p ad=4.08p ps=26.04u pd=26.04u $ 120 fF of wire and four local buffers
xmp_cs8 clks clks_7 vdd vdd sg13_lv_pmos w=30u l=0.13u ng=8 as=6.375p ad=6.375p ps=40.9u pd=40.9u

* Each ring bit is held twice, true and complement, so that no flop waits on an
* inverter. The keepers below settle a pair that powers up equal.

* Ring bit 0 (TSPC)
xmp_raa ra_s1 ring1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 3 um: first node settles within a clock-low half at slow
xmp_rab ra_x clock ra_s1 vdd sg13_lv_pmos w=2.3u l=0.13u ng=1 as=0.782p ad=0.782p ps=5.28u pd=5.28u
xmn_raa ra_x ring1 vss vss sg13_lv_nmos w=1.3u l=0.13u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u
xmp_rac ra_y clock vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u
xmn_rab ra_y ra_x ra_s2 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u $ stage 2 twice the stage 3 pull-down, so a held high dips less
xmn_rac ra_s2 clock vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xmp_rad ring0 ra_y vdd vdd sg13_lv_pmos w=4.1u l=0.13u ng=2 as=1.394p ad=1.394p ps=9.56u pd=9.56u $ 4.1 um: the 20 fF rail rises 70 ps after the clock at tt
xmn_rad ring0 clock ra_s3 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_rae ra_s3 ra_y vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Ring bit 0 complement (TSPC)
xmp_rba rb_s1 ring1_bar vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmp_rbb rb_x clock rb_s1 vdd sg13_lv_pmos w=2.3u l=0.13u ng=1 as=0.782p ad=0.782p ps=5.28u pd=5.28u
xmn_rba rb_x ring1_bar vss vss sg13_lv_nmos w=1.3u l=0.13u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u
xmp_rbc rb_y clock vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u
xmn_rbb rb_y rb_x rb_s2 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xmn_rbc rb_s2 clock vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xmp_rbd ring0_bar rb_y vdd vdd sg13_lv_pmos w=4.1u l=0.13u ng=2 as=1.394p ad=1.394p ps=9.56u pd=9.56u
xmn_rbd ring0_bar clock rb_s3 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_rbe rb_s3 rb_y vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Ring bit 1 (TSPC)
xmp_rca rc_s1 ring0_bar vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmp_rcb rc_x clock rc_s1 vdd sg13_lv_pmos w=2.3u l=0.13u ng=1 as=0.782p ad=0.782p ps=5.28u pd=5.28u
xmn_rca rc_x ring0_bar vss vss sg13_lv_nmos w=1.3u l=0.13u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u
xmp_rcc rc_y clock vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u
xmn_rcb rc_y rc_x rc_s2 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xmn_rcc rc_s2 clock vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xmp_rcd ring1 rc_y vdd vdd sg13_lv_pmos w=4.1u l=0.13u ng=2 as=1.394p ad=1.394p ps=9.56u pd=9.56u
xmn_rcd ring1 clock rc_s3 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_rce rc_s3 rc_y vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Ring bit 1 complement (TSPC)
xmp_rda rd_s1 ring0 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmp_rdb rd_x clock rd_s1 vdd sg13_lv_pmos w=2.3u l=0.13u ng=1 as=0.782p ad=0.782p ps=5.28u pd=5.28u
xmn_rda rd_x ring0 vss vss sg13_lv_nmos w=1.3u l=0.13u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u
xmp_rdc rd_y clock vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u
xmn_rdb rd_y rd_x rd_s2 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xmn_rdc rd_s2 clock vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xmp_rdd ring1_bar rd_y vdd vdd sg13_lv_pmos w=4.1u l=0.13u ng=2 as=1.394p ad=1.394p ps=9.56u pd=9.56u
xmn_rdd ring1_bar clock rd_s3 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_rde rd_s3 rd_y vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Pair keepers
xmn_k0 ring0_bar ring0 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ 1.2 um also sets the complement rails' edges: at 0.8 um the earliest phase edge came 75 ps after clks at slow
xmp_k0 ring0_bar ring0 vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
xmn_k1 ring1_bar ring1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmp_k1 ring1_bar ring1 vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u

* Rail buffers
* The decode and lane gates read copies of the rails, so that each ring flop drives only the next
* flop and a keeper. The rail load set the ring's speed at slow.
xmn_ring0_mid ring0_mid ring0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1 and 2 um: with 0.6 and 1.5 um one phase came out 146 ps wide in a mismatch seed at slow
xmp_ring0_mid ring0_mid ring0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_ring0_out ring0_out ring0_mid vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_ring0_out ring0_out ring0_mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u
xmn_ring0_bar_mid ring0_bar_mid ring0_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_ring0_bar_mid ring0_bar_mid ring0_bar vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_ring0_bar_out ring0_bar_out ring0_bar_mid vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_ring0_bar_out ring0_bar_out ring0_bar_mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u
xmn_ring1_mid ring1_mid ring1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_ring1_mid ring1_mid ring1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_ring1_out ring1_out ring1_mid vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_ring1_out ring1_out ring1_mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u
xmn_ring1_bar_mid ring1_bar_mid ring1_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_ring1_bar_mid ring1_bar_mid ring1_bar vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_ring1_bar_out ring1_bar_out ring1_bar_mid vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_ring1_bar_out ring1_bar_out ring1_bar_mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u

* Both edges of a phase come from ring flops on a clk4g edge through the same
* decode and driver. A rail falls one stage earlier than it rises, and the
* weak pull-down of drive_b adds to it, so a phase falls before the next rises.

* Phase 0 decode and driver
xmn_d0a state0_bar ring1_bar_out d0_s vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ the rail that starts the phase sits next to the output
xmn_d0b d0_s ring0_bar_out vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmp_d0a state0_bar ring1_bar_out vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_d0b state0_bar ring0_bar_out vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_da0 drive0_a state0_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_da0 drive0_a state0_bar vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmn_db0 drive0_b drive0_a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ weak pull-down: 24 ps non-overlap at tt, 13 ps at fast
xmp_db0 drive0_b drive0_a vdd vdd sg13_lv_pmos w=7u l=0.13u ng=4 as=1.785p ad=1.785p ps=12.54u pd=12.54u
xmn_dc0 ph0 drive0_b vss vss sg13_lv_nmos w=9u l=0.13u ng=4 as=2.295p ad=2.295p ps=15.54u pd=15.54u $ about 180 fF of wire and four flop inputs
xmp_dc0 ph0 drive0_b vdd vdd sg13_lv_pmos w=18u l=0.13u ng=4 as=4.59p ad=4.59p ps=29.04u pd=29.04u

* Phase 1 decode and driver
xmn_d1a state1_bar ring0_out d1_s vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmn_d1b d1_s ring1_bar_out vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmp_d1a state1_bar ring0_out vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_d1b state1_bar ring1_bar_out vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_da1 drive1_a state1_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_da1 drive1_a state1_bar vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmn_db1 drive1_b drive1_a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_db1 drive1_b drive1_a vdd vdd sg13_lv_pmos w=7u l=0.13u ng=4 as=1.785p ad=1.785p ps=12.54u pd=12.54u
xmn_dc1 ph1 drive1_b vss vss sg13_lv_nmos w=9u l=0.13u ng=4 as=2.295p ad=2.295p ps=15.54u pd=15.54u
xmp_dc1 ph1 drive1_b vdd vdd sg13_lv_pmos w=18u l=0.13u ng=4 as=4.59p ad=4.59p ps=29.04u pd=29.04u

* Phase 2 decode and driver
xmn_d2a state2_bar ring1_out d2_s vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmn_d2b d2_s ring0_out vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmp_d2a state2_bar ring1_out vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_d2b state2_bar ring0_out vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_da2 drive2_a state2_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_da2 drive2_a state2_bar vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmn_db2 drive2_b drive2_a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_db2 drive2_b drive2_a vdd vdd sg13_lv_pmos w=7u l=0.13u ng=4 as=1.785p ad=1.785p ps=12.54u pd=12.54u
xmn_dc2 ph2 drive2_b vss vss sg13_lv_nmos w=9u l=0.13u ng=4 as=2.295p ad=2.295p ps=15.54u pd=15.54u
xmp_dc2 ph2 drive2_b vdd vdd sg13_lv_pmos w=18u l=0.13u ng=4 as=4.59p ad=4.59p ps=29.04u pd=29.04u

* Phase 3 decode and driver
xmn_d3a state3_bar ring0_bar_out d3_s vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmn_d3b d3_s ring1_out vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmp_d3a state3_bar ring0_bar_out vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_d3b state3_bar ring1_out vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_da3 drive3_a state3_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_da3 drive3_a state3_bar vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmn_db3 drive3_b drive3_a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_db3 drive3_b drive3_a vdd vdd sg13_lv_pmos w=7u l=0.13u ng=4 as=1.785p ad=1.785p ps=12.54u pd=12.54u
xmn_dc3 ph3 drive3_b vss vss sg13_lv_nmos w=9u l=0.13u ng=4 as=2.295p ad=2.295p ps=15.54u pd=15.54u
xmp_dc3 ph3 drive3_b vdd vdd sg13_lv_pmos w=18u l=0.13u ng=4 as=4.59p ad=4.59p ps=29.04u pd=29.04u

* Lane clock drivers
* Each lane clock copies the phase path at a third of its size, a NAND with one input held
* high and three inverters, so that lclk rises with its phase at every corner.
* lclk[k] rises with ph[k], the track of sampler k. The share latches close at the end of track, which
* comes late at slow, and a launch at ph[k+3] there changed the bits 58 to 74 ps before the closing.
* From ph[k] the bits change 170 ps or more after the closing at every corner.
* Lane clock 3
xmn_l3n lane3_n ring0_bar_out lane3_s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.5 um: about 2 fF on the rail copy
xmn_l3m lane3_s vdd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_l3n lane3_n ring0_bar_out vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn_la3 lane3_a lane3_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp_la3 lane3_a lane3_n vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xmn_lb3 lane3_b lane3_a vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmp_lb3 lane3_b lane3_a vdd vdd sg13_lv_pmos w=2.1u l=0.13u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
xmn_lc3 lclk3 lane3_b vss vss sg13_lv_nmos w=2.7u l=0.13u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u $ 50 fF clock tree
xmp_lc3 lclk3 lane3_b vdd vdd sg13_lv_pmos w=5.4u l=0.13u ng=3 as=1.224p ad=1.224p ps=8.56u pd=8.56u
* Lane clock 0
xmn_l0n lane0_n ring1_bar_out lane0_s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_l0m lane0_s vdd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_l0n lane0_n ring1_bar_out vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn_la0 lane0_a lane0_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp_la0 lane0_a lane0_n vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xmn_lb0 lane0_b lane0_a vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmp_lb0 lane0_b lane0_a vdd vdd sg13_lv_pmos w=2.1u l=0.13u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
xmn_lc0 lclk0 lane0_b vss vss sg13_lv_nmos w=2.7u l=0.13u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u
xmp_lc0 lclk0 lane0_b vdd vdd sg13_lv_pmos w=5.4u l=0.13u ng=3 as=1.224p ad=1.224p ps=8.56u pd=8.56u
* Lane clock 1
xmn_l1n lane1_n ring0_out lane1_s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_l1m lane1_s vdd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_l1n lane1_n ring0_out vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn_la1 lane1_a lane1_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp_la1 lane1_a lane1_n vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xmn_lb1 lane1_b lane1_a vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmp_lb1 lane1_b lane1_a vdd vdd sg13_lv_pmos w=2.1u l=0.13u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
xmn_lc1 lclk1 lane1_b vss vss sg13_lv_nmos w=2.7u l=0.13u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u
xmp_lc1 lclk1 lane1_b vdd vdd sg13_lv_pmos w=5.4u l=0.13u ng=3 as=1.224p ad=1.224p ps=8.56u pd=8.56u
* Lane clock 2
xmn_l2n lane2_n ring1_out lane2_s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_l2m lane2_s vdd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_l2n lane2_n ring1_out vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn_la2 lane2_a lane2_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp_la2 lane2_a lane2_n vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xmn_lb2 lane2_b lane2_a vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmp_lb2 lane2_b lane2_a vdd vdd sg13_lv_pmos w=2.1u l=0.13u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
xmn_lc2 lclk2 lane2_b vss vss sg13_lv_nmos w=2.7u l=0.13u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u
xmp_lc2 lclk2 lane2_b vdd vdd sg13_lv_pmos w=5.4u l=0.13u ng=3 as=1.224p ad=1.224p ps=8.56u pd=8.56u

.ends clkgen
