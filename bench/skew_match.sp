Sampling skew bench

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../spice/termination.sp
.include ../spice/clkgen.sp
.include ../spice/slice_array.sp
.include ../spice/sampler_switches.sp
.include ../spice/output.sp
.include ../spice/sampler.sp

.param vdd=1.2
.option method=gear reltol=1e-3 rshunt=1e12

* supply
* Held from t = 0, so the divider starts from its operating point about 250 ps sooner at slow than from a ramp.
vsupply vdd 0 {vdd}

* 4 GHz clock through 50 ohm, 25 ps edges
vclk clksrc 0 pulse(0 {vdd} 0 25p 25p 100p 250p)
rclk clksrc clk4g 50

* rf tone through 50 ohm and the pad model
vrf rfsrc 0 sin(0 0.05 281.25meg)
rrf rfsrc rf 50
cpad rf 0 100f
xterm rf 0 termination

* clock generator, lane clock loads and wire estimates as in the top
xclk clk4g ph0 ph1 ph2 ph3 lclk0 lclk1 lclk2 lclk3 clks vdd 0 clkgen
cl0 lclk0 0 50f
cl1 lclk1 0 50f
cl2 lclk2 0 50f
cl3 lclk3 0 50f
cw_ph0 ph0 0 150f
cw_ph1 ph1 0 150f
cw_ph2 ph2 0 150f
cw_ph3 ph3 0 150f
cw_clks clks 0 120f
cw_rf rf 0 120f

* coefficient +31 in samplers 0 and 2 and -31 in 1 and 3, so both sign-swap paths run
* trim code 32
xs0 rf outp outn ph0 ph1 ph2 ph3 clks
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 vdd 0 0 0 0 0 vdd vdd 0 sampler
xs1 rf bp bn ph1 ph2 ph3 ph0 clks
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 vdd vdd 0 0 0 0 0 vdd vdd 0 sampler
xs2 rf bp bn ph2 ph3 ph0 ph1 clks
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 vdd 0 0 0 0 0 vdd vdd 0 sampler
xs3 rf bp bn ph3 ph0 ph1 ph2 clks
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 vdd vdd 0 0 0 0 0 vdd vdd 0 sampler

* IIR output with the halves apart, and the IF loads
xout outp outn bp bn 0 vdd 0 output
cloadp outp 0 0.5p
cloadn outn 0 0.5p
cw_bp bp 0 50f
cw_bn bn 0 50f

.control
set num_threads=1
let supply = @vsupply[dc]
let half = 0.5 * supply
save clks xs0.xswitches.sample xs1.xswitches.sample xs2.xswitches.sample xs3.xswitches.sample
tran 5p 6n
let smp0 = v(xs0.xswitches.sample)
let smp1 = v(xs1.xswitches.sample)
let smp2 = v(xs2.xswitches.sample)
let smp3 = v(xs3.xswitches.sample)

* take each sampler's last sampling edge and the one before it
* Under mismatch at slow an edge can still move by 5 ps between the second and third cycles, so two
* edges 1 ns apart to within 0.25 ps are required.
let edges = vector(4)
let found = 1
let k = 0
repeat 4
  let latest = 0
  meas tran latest when smp$&k=$&half fall=LAST
  let previous = 0
  if latest > 0
    let before = latest - 500p
    meas tran previous when smp$&k=$&half fall=LAST from=0 to=$&before
  end
  if previous = 0
    let found = 0
    echo "Error: sampler $&k has fewer than two sampling edges"
  else
    let drift = 1e12 * (latest - previous) - 1000
    if abs(drift) > 0.25
      let found = 0
      echo "Error: sampler $&k moved its sampling edge by $&drift ps in one cycle"
    end
  end
  let edges[k] = latest - k * 250p
  let k = k + 1
end

* fold the edges into one period and fit the 250 ps grid
let edges = edges - 1n * floor((edges - edges[0]) / 1n + 0.5)
let departures = 1e12 * (edges - mean(edges))
if found = 0
  meas tran low min v(clks) from=5n to=6n
  meas tran high max v(clks) from=5n to=6n
  echo "Error: no figure printed; clks spans $&low to $&high V in the last cycle"
else
  let skew_ps = vecmax(abs(departures))
  let skew0_ps = departures[0]
  let skew1_ps = departures[1]
  let skew2_ps = departures[2]
  let skew3_ps = departures[3]
  echo "skew_ps = $&skew_ps"
  echo "skew0_ps = $&skew0_ps"
  echo "skew1_ps = $&skew1_ps"
  echo "skew2_ps = $&skew2_ps"
  echo "skew3_ps = $&skew3_ps"
end
.endc

.end
