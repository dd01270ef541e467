* Sampler

.subckt sampler rf outp outn trk shr xfr rst clk
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30
+ dm0 dm1 dm2 dm3 dm4 sign tx trim0 trim1 trim2 trim3 trim4 trim5 vdd vss

xarray b t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ d0 d1 d2 d3 d4 sh tr0 tr1 tr2 tr3 tr4 tr5 slice_array

xswitches rf outp outn trk shr xfr rst clk
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30
+ dm0 dm1 dm2 dm3 dm4 sign tx trim0 trim1 trim2 trim3 trim4 trim5
+ s b t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ d0 d1 d2 d3 d4 sh tr0 tr1 tr2 tr3 tr4 tr5 vdd vss sampler_switches

.ends sampler
