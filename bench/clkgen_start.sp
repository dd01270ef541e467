Clock generator start-up bench

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include spice/clkgen.sp

.param vdd=1.2
.param period=250p
.option method=gear reltol=1e-3

* Start state of the ring rails, changed for each run
.param start0=0 start0_bar=0 start1=0 start1_bar=0

* Supplies at full level, so the ring holds the state set below when the clock starts
vvdd vdd 0 {vdd}
vload load 0 {vdd}

* Clock source, 50 ohm and 25 ps edges
vclk source 0 pulse(0 {vdd} 0 25p 25p {period/2-25p} {period})
rclk source clk4g 50

xdut clk4g ph0 ph1 ph2 ph3 lclk0 lclk1 lclk2 lclk3 clks vdd 0 clkgen

* The divider has no reset, so each run starts from these rail levels.
.ic v(xdut.ring0)={start0} v(xdut.ring0_bar)={start0_bar} v(xdut.ring1)={start1} v(xdut.ring1_bar)={start1_bar}

* Samplers' inputs, wires and lane clock trees as in the top, on their own supply
xloads ph0 ph1 ph2 ph3 clks lclk0 lclk1 lclk2 lclk3 load 0 top_loads
.include bench/clkgen_loads.sp

.control
set num_threads=1
save clk4g ph0 ph1 ph2 ph3

* Keep loop values in the constant plot, visible from every run
let tclk = 250e-12
let tstop = 6e-9
let vsupply = 0
let high = 0
let low = 0
let npoints = 0
let last = 0
let tstep_last = 0
let tbad = 0
let tgood = 0
let steps = 0
let step = 0
let i = 0
let cycles = 0
let worst = 0
let failed = 0

* Start states: the four ring states, then each true and complement pair equal, then all four rails equal
* Columns: ring0, ring0_bar, ring1, ring1_bar, as fractions of vdd
foreach state 0101 1001 1010 0110 0001 1101 0100 0111 0000 1111
  let r0 = floor($state/1000)
  let r0b = floor($state/100) - 10*floor($state/1000)
  let r1 = floor($state/10) - 10*floor($state/100)
  let r1b = $state - 10*floor($state/10)
  let vsupply = @vvdd[dc]
  let v0 = r0*vsupply
  let v0b = r0b*vsupply
  let v1 = r1*vsupply
  let v1b = r1b*vsupply
  alterparam start0 = $&v0
  alterparam start0_bar = $&v0b
  alterparam start1 = $&v1
  alterparam start1_bar = $&v1b
  reset
  tran 10p $&tstop 0 10p

  * Follow the one-hot index. A fault is two phases high at once, a step out of order, or no step
  * for 1.5 clock periods. The start ends with the first clean step after the last fault.
  let high = 0.9*vsupply
  let low = 0.1*vsupply
  linearize v(ph0) v(ph1) v(ph2) v(ph3)
  let nhigh = (v(ph0) gt high) + (v(ph1) gt high) + (v(ph2) gt high) + (v(ph3) gt high)
  let nlow = (v(ph0) lt low) + (v(ph1) lt low) + (v(ph2) lt low) + (v(ph3) lt low)
  let index = (v(ph1) gt high) + 2*(v(ph2) gt high) + 3*(v(ph3) gt high)
  let clean = (nhigh eq 1) and (nlow eq 3)
  let last = -1
  let tstep_last = 0
  let tbad = 0
  let tgood = -1
  let steps = 0
  let i = 0
  let npoints = length(time)
  while i lt npoints
    if nhigh[i] gt 1
      let tbad = time[i]
      let tgood = -1
    end
    if (time[i] - tstep_last) gt 1.5*tclk
      let tbad = time[i]
      let tgood = -1
      let tstep_last = time[i]
    end
    if clean[i] and (last ge 0) and (index[i] ne last)
      let step = index[i] - last
      if (step ne 1) and (step ne -3)
        let tbad = time[i]
        let tgood = -1
      else
        if tgood lt 0
          let tgood = time[i]
        end
      end
      let tstep_last = time[i]
    end
    if clean[i]
      let last = index[i]
    end
    let i = i + 1
  end

  * A start that has not settled four periods before the end is a failure
  if (tgood gt 0) and (tgood lt tstop - 4*tclk)
    let cycles = ceil(tgood/tclk)
    echo start from rails $state (ring0 ring0_bar ring1 ring1_bar): in order after $&cycles cycles
    if cycles gt worst
      let worst = cycles
    end
  else
    echo start from rails $state (ring0 ring0_bar ring1 ring1_bar): no settled phase order
    let failed = failed + 1
  end
end

* Print the figure only if every start settled
if failed eq 0
  echo start_cycles_max = $&worst
else
  echo start_cycles_max: $&failed start states did not settle
end
.endc

.end
