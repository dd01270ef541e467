* Loads of the clock generator in its benches

* Local clock buffer of one sampler, sized as there, with the inverted-clock gates of its four pulse stages
.subckt local_buffer in out vdd vss
xn1 mid in vss vss sg13_lv_nmos w=4.6u l=0.13u ng=2 as=1.564p ad=0.874p ps=10.56u pd=5.36u
xp1 mid in vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xn2 out mid vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xp2 out mid vdd vdd sg13_lv_pmos w=13u l=0.13u ng=3 as=3.12p ad=3.12p ps=18.77u pd=18.77u
xnx vss mid vss vss sg13_lv_nmos w=2.4u l=0.13u m=4 as=0.816p ad=0.816p ps=5.48u pd=5.48u
.ends local_buffer

* Phase input of one sampler, its local phase buffer
.subckt phase_input in vdd vss
xn out in vss vss sg13_lv_nmos w=1.43u l=0.13u as=0.4862p ad=0.4862p ps=3.54u pd=3.54u
xp out in vdd vdd sg13_lv_pmos w=3.57u l=0.13u as=1.214p ad=1.214p ps=7.82u pd=7.82u
.ends phase_input

* Loads of the clock generator in the top: the phase and clock inputs of four samplers, the wire
* estimates and the lane clock trees. Each input is an instance of its own, so that each draws its own mismatch.
.subckt top_loads ph0 ph1 ph2 ph3 clks lclk0 lclk1 lclk2 lclk3 vdd vss
xin0_0 ph0 vdd vss phase_input
xin0_1 ph0 vdd vss phase_input
xin0_2 ph0 vdd vss phase_input
xin0_3 ph0 vdd vss phase_input
xin1_0 ph1 vdd vss phase_input
xin1_1 ph1 vdd vss phase_input
xin1_2 ph1 vdd vss phase_input
xin1_3 ph1 vdd vss phase_input
xin2_0 ph2 vdd vss phase_input
xin2_1 ph2 vdd vss phase_input
xin2_2 ph2 vdd vss phase_input
xin2_3 ph2 vdd vss phase_input
xin3_0 ph3 vdd vss phase_input
xin3_1 ph3 vdd vss phase_input
xin3_2 ph3 vdd vss phase_input
xin3_3 ph3 vdd vss phase_input
xlocal0 clks clocal0 vdd vss local_buffer
xlocal1 clks clocal1 vdd vss local_buffer
xlocal2 clks clocal2 vdd vss local_buffer
xlocal3 clks clocal3 vdd vss local_buffer
cw_ph0 ph0 vss 150f
cw_ph1 ph1 vss 150f
cw_ph2 ph2 vss 150f
cw_ph3 ph3 vss 150f
cw_clks clks vss 120f
cw_lclk0 lclk0 vss 50f
cw_lclk1 lclk1 vss 50f
cw_lclk2 lclk2 vss 50f
cw_lclk3 lclk3 vss 50f
.ends top_loads
