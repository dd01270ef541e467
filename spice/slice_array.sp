* Sampler slice array

.subckt slice_array b t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ d0 d1 d2 d3 d4 sh tr0 tr1 tr2 tr3 tr4 tr5

* unit slices
* 4.45 um square: Cu 30.5 fF, C_S = 31 Cu = 0.944 pF, which keeps the pin near 1.4 pF at fast
xslice0 t0 b cap_cmim w=4.45u l=4.45u
xslice1 t1 b cap_cmim w=4.45u l=4.45u
xslice2 t2 b cap_cmim w=4.45u l=4.45u
xslice3 t3 b cap_cmim w=4.45u l=4.45u
xslice4 t4 b cap_cmim w=4.45u l=4.45u
xslice5 t5 b cap_cmim w=4.45u l=4.45u
xslice6 t6 b cap_cmim w=4.45u l=4.45u
xslice7 t7 b cap_cmim w=4.45u l=4.45u
xslice8 t8 b cap_cmim w=4.45u l=4.45u
xslice9 t9 b cap_cmim w=4.45u l=4.45u
xslice10 t10 b cap_cmim w=4.45u l=4.45u
xslice11 t11 b cap_cmim w=4.45u l=4.45u
xslice12 t12 b cap_cmim w=4.45u l=4.45u
xslice13 t13 b cap_cmim w=4.45u l=4.45u
xslice14 t14 b cap_cmim w=4.45u l=4.45u
xslice15 t15 b cap_cmim w=4.45u l=4.45u
xslice16 t16 b cap_cmim w=4.45u l=4.45u
xslice17 t17 b cap_cmim w=4.45u l=4.45u
xslice18 t18 b cap_cmim w=4.45u l=4.45u
xslice19 t19 b cap_cmim w=4.45u l=4.45u
xslice20 t20 b cap_cmim w=4.45u l=4.45u
xslice21 t21 b cap_cmim w=4.45u l=4.45u
xslice22 t22 b cap_cmim w=4.45u l=4.45u
xslice23 t23 b cap_cmim w=4.45u l=4.45u
xslice24 t24 b cap_cmim w=4.45u l=4.45u
xslice25 t25 b cap_cmim w=4.45u l=4.45u
xslice26 t26 b cap_cmim w=4.45u l=4.45u
xslice27 t27 b cap_cmim w=4.45u l=4.45u
xslice28 t28 b cap_cmim w=4.45u l=4.45u
xslice29 t29 b cap_cmim w=4.45u l=4.45u
xslice30 t30 b cap_cmim w=4.45u l=4.45u

* dummy group 0
xdummy0_0 d0 b cap_cmim w=4.45u l=4.45u

* dummy group 1
xdummy1_0 d1 b cap_cmim w=4.45u l=4.45u
xdummy1_1 d1 b cap_cmim w=4.45u l=4.45u

* dummy group 2
xdummy2_0 d2 b cap_cmim w=4.45u l=4.45u
xdummy2_1 d2 b cap_cmim w=4.45u l=4.45u
xdummy2_2 d2 b cap_cmim w=4.45u l=4.45u
xdummy2_3 d2 b cap_cmim w=4.45u l=4.45u

* dummy group 3
xdummy3_0 d3 b cap_cmim w=4.45u l=4.45u
xdummy3_1 d3 b cap_cmim w=4.45u l=4.45u
xdummy3_2 d3 b cap_cmim w=4.45u l=4.45u
xdummy3_3 d3 b cap_cmim w=4.45u l=4.45u
xdummy3_4 d3 b cap_cmim w=4.45u l=4.45u
xdummy3_5 d3 b cap_cmim w=4.45u l=4.45u
xdummy3_6 d3 b cap_cmim w=4.45u l=4.45u
xdummy3_7 d3 b cap_cmim w=4.45u l=4.45u

* dummy group 4
xdummy4_0 d4 b cap_cmim w=4.45u l=4.45u
xdummy4_1 d4 b cap_cmim w=4.45u l=4.45u
xdummy4_2 d4 b cap_cmim w=4.45u l=4.45u
xdummy4_3 d4 b cap_cmim w=4.45u l=4.45u
xdummy4_4 d4 b cap_cmim w=4.45u l=4.45u
xdummy4_5 d4 b cap_cmim w=4.45u l=4.45u
xdummy4_6 d4 b cap_cmim w=4.45u l=4.45u
xdummy4_7 d4 b cap_cmim w=4.45u l=4.45u
xdummy4_8 d4 b cap_cmim w=4.45u l=4.45u
xdummy4_9 d4 b cap_cmim w=4.45u l=4.45u
xdummy4_10 d4 b cap_cmim w=4.45u l=4.45u
xdummy4_11 d4 b cap_cmim w=4.45u l=4.45u
xdummy4_12 d4 b cap_cmim w=4.45u l=4.45u
xdummy4_13 d4 b cap_cmim w=4.45u l=4.45u
xdummy4_14 d4 b cap_cmim w=4.45u l=4.45u
xdummy4_15 d4 b cap_cmim w=4.45u l=4.45u

* sharing capacitor
* 15.6 fF
xcsh sh b cap_cmim w=3.17u l=3.17u

* binary trim
* sides solved with the perimeter term so that bits 1 to 5 are 2^j times 1.47 fF. The LSB is the kit's
* smallest MIM (1.3 um2, 2.14 fF), 0.46 of a step large. Above about 1.49 fF the ff crossing at -40 C
* leaves the step's row, and below about 1.43 fF 25 codes no longer cover 3 sigma of the gain at slow.
xtrim0 tr0 b cap_cmim w=1.145u l=1.145u
xtrim1 tr1 b cap_cmim w=1.35u l=1.35u
xtrim2 tr2 b cap_cmim w=1.925u l=1.925u
xtrim3 tr3 b cap_cmim w=2.745u l=2.745u
xtrim4 tr4 b cap_cmim w=3.905u l=3.905u
xtrim5 tr5 b cap_cmim w=5.545u l=5.545u

.ends slice_array
