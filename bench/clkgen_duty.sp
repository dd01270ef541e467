Clock generator duty bench

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include spice/clkgen.sp

.param vdd=1.2
.param period=250p
.param duty=0.5
.param edge=30p
.option method=gear reltol=1e-3

* Supply ramp from zero, so the ring starts from a power-up state
vvdd vdd 0 pwl(0 0 100p {vdd})
vload load 0 pwl(0 0 100p {vdd})

* Clock source through 50 ohm, duty set at half swing
vclk source 0 pulse(0 {vdd} 0 {edge} {edge} {duty*period - edge} {period})
rclk source clk4g 50

xdut clk4g ph0 ph1 ph2 ph3 lclk0 lclk1 lclk2 lclk3 clks vdd 0 clkgen

* Samplers' inputs, wires and lane clock trees as in the top, on their own supply
xloads ph0 ph1 ph2 ph3 clks lclk0 lclk1 lclk2 lclk3 load 0 top_loads
.include bench/clkgen_loads.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save vdd ph0 ph1 ph2 ph3

* Write the phases of each clock duty, in percent
foreach percent 40 42 44 45 46 47 48 49 50 51 52 53 54 55 56 58 60
  let fraction = $percent/100
  alterparam duty = $&fraction
  reset
  tran 5p 8n 0 5p
  wrdata phases_at_$percent v(vdd) v(ph0) v(ph1) v(ph2) v(ph3)
  echo wrote the phases at $percent % duty
end
.endc

.end
