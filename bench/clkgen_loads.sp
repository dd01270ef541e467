* Loads of the clock generator in its benches: a sampler's retime flop input and local clock buffer

* First two stages of a sampler's TSPC retime flop, the load on its data and clock
.subckt flop_input d ck vdd vss
xpa s1 d vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpb x ck s1 vdd sg13_lv_pmos w=2.3u l=0.13u ng=1 as=0.782p ad=0.782p ps=5.28u pd=5.28u
xna x d vss vss sg13_lv_nmos w=1.3u l=0.13u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u
xpc y ck vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u
xnb y x s2 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xnc s2 ck vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
.ends flop_input

* Local clock buffer of one sampler, sized as there, with the inverted-clock gates of its four pulse stages
.subckt local_buffer in out vdd vss
xn1 mid in vss vss sg13_lv_nmos w=4.6u l=0.13u ng=2 as=1.564p ad=0.874p ps=10.56u pd=5.36u
xp1 mid in vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xn2 out mid vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xp2 out mid vdd vdd sg13_lv_pmos w=13u l=0.13u ng=3 as=3.12p ad=3.12p ps=18.77u pd=18.77u
xnx vss mid vss vss sg13_lv_nmos w=2.4u l=0.13u m=4 as=0.816p ad=0.816p ps=5.48u pd=5.48u
.ends local_buffer
