Slice array capacitance bench

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include spice/slice_array.sp

* Each copy of the array has one port group driven through 50 ohm, b and the unit tops grounded.
* At 100 MHz the 50 ohm source is 0.01% of a 3 fF reactance, so the admittance reads the capacitance.
* Trim bits that are off float, as behind their open switches, and rshunt gives them a DC path.
.option rshunt=1e12

* trim code 0, sh alone
vcode0 code0_source 0 dc 0 ac 1
rcode0 code0_source code0 50
xcode0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 code0 open0_0 open0_1 open0_2 open0_3 open0_4 open0_5 slice_array

* trim code 1, tr0 joined to sh
vcode1 code1_source 0 dc 0 ac 1
rcode1 code1_source code1 50
xcode1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 code1 code1 open1_1 open1_2 open1_3 open1_4 open1_5 slice_array

* one slice, t15
vunit unit_source 0 dc 0 ac 1
runit unit_source unit 50
xunit 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 unit 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 slice_array

* every slice together, C_S
vslices slices_source 0 dc 0 ac 1
rslices slices_source slices 50
xslices 0 slices slices slices slices slices slices slices slices slices slices slices slices slices slices slices
+ slices slices slices slices slices slices slices slices slices slices slices slices slices slices slices slices
+ 0 0 0 0 0 0 0 0 0 0 0 0 slice_array

.control
ac lin 1 100meg 100meg
let omega = 2 * pi * 100e6
let sh_ff = 1e15 * imag(-i(vcode0) / v(code0)) / omega
let trim_lsb_ff = 1e15 * imag(-i(vcode1) / v(code1)) / omega - sh_ff
let unit_ff = 1e15 * imag(-i(vunit) / v(unit)) / omega
let cs_ff = 1e15 * imag(-i(vslices) / v(slices)) / omega
let lsb_per_cs_pct = 100 * trim_lsb_ff / cs_ff
print lsb_per_cs_pct trim_lsb_ff sh_ff unit_ff cs_ff
.endc

.end
