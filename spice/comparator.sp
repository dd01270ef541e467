* Comparator

.subckt comparator ap an bp bn clk swap q vdd vss

* clock and swap inverters
xclkp clkb clk vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xclkn clkb clk vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xswpp swapb swap vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswpn swapb swap vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* input swap
* swap exchanges halves A and B, so the comparator's offset changes sign against the input
xsa1 ap swapb gap vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsa2 an swapb gan vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsb1 bp swapb gbp vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsb2 bn swapb gbn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsc1 bp swap gap vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsc2 bn swap gan vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsc3 ap swap gbp vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsc4 an swap gbn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bias reference
* The preamplifier runs from this reference all the time, about 26 uA in all at tt, because the
* comparator has no enable and a clocked input pair would kick the IIR nodes by tens of mV.
* 310 um: 158 kohm, 3 uA at tt
xbias bias bias vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrbias bias vss vss rppd w=0.5u l=310u b=0

* first stage
* four times the reference, 3 uA in each input device
xsrc1 first_source bias vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 26 um x 1 um: 26 um2 in weak inversion, offset sigma near 1 mV with the 2 nm length mismatch
xina1 first_a gap first_source vdd sg13_lv_pmos w=26u l=1u ng=2 as=8.84p ad=4.94p ps=53.36u pd=26.76u
xina2 first_b gan first_source vdd sg13_lv_pmos w=26u l=1u ng=2 as=8.84p ad=4.94p ps=53.36u pd=26.76u
xinb1 first_a gbn first_source vdd sg13_lv_pmos w=26u l=1u ng=2 as=8.84p ad=4.94p ps=53.36u pd=26.76u
xinb2 first_b gbp first_source vdd sg13_lv_pmos w=26u l=1u ng=2 as=8.84p ad=4.94p ps=53.36u pd=26.76u
* 196 um: 50 kohm, 0.28 V at tt, a gain near 3 with two devices on each load
xrla first_a vss vss rppd w=1u l=196u b=0
xrlb first_b vss vss rppd w=1u l=196u b=0

* second stage
xsrc2 second_source bias vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 24 um x 0.5 um: weak inversion for a gain near 5, small enough to load the first stage lightly
xi2a second_a first_a second_source vdd sg13_lv_pmos w=24u l=0.5u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
xi2b second_b first_b second_source vdd sg13_lv_pmos w=24u l=0.5u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
* 150 um: 38 kohm, 0.22 V at tt, low enough for the latch inputs to conduct at slow
xrl2a second_a vss vss rppd w=1u l=150u b=0
xrl2b second_b vss vss rppd w=1u l=150u b=0

* latch
* Input and cross-coupled PMOS share the tail, so regeneration starts at full gate drive. At slow
* the two thresholds add up to 0.9 V of the 1.08 V supply, and a latch resting midway is slow.
xtail tail clkb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
* 0.25 um: the reverse short-channel effect lowers the threshold from 0.52 V to 0.45 V at slow
xla outn second_a tail vdd sg13_lv_pmos w=4u l=0.25u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlb outp second_b tail vdd sg13_lv_pmos w=4u l=0.25u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlp1 outn outp tail vdd sg13_lv_pmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlp2 outp outn tail vdd sg13_lv_pmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xln1 outn outp vss vss sg13_lv_nmos w=2u l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xln2 outp outn vss vss sg13_lv_nmos w=2u l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reset to vss while clk is low
xrs1 outp clkb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrs2 outn clkb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SR latch
* inverters give both latch outputs the same load whatever the state of q
xisp setb outp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xisn setb outp vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xirp resetb outn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xirn resetb outn vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqp1 q setb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqp2 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqn1 q setb qm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqn2 qm qb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbp1 qb resetb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbp2 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbn1 qb resetb bm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbn2 bm q vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire estimates
cw_first_a first_a vss 3f
cw_first_b first_b vss 3f
cw_second_a second_a vss 2f
cw_second_b second_b vss 2f
cw_outp outp vss 2f
cw_outn outn vss 2f

.ends comparator
