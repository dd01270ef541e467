Clock generator bench

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include spice/clkgen.sp

.param vdd=1.2
.param period=250p
.option method=gear reltol=1e-3

* Supply ramp from zero, so the ring starts from a power-up state
* The loads of the samplers have their own supply, so idd is the clock generator's alone.
vvdd vdd 0 pwl(0 0 100p {vdd})
vload load 0 pwl(0 0 100p {vdd})

* Clock source, 50 ohm and 25 ps edges
vclk source 0 pulse(0 {vdd} 0 25p 25p {period/2-25p} {period})
rclk source clk4g 50

xdut clk4g ph0 ph1 ph2 ph3 lclk0 lclk1 lclk2 lclk3 clks vdd 0 clkgen

* Samplers' inputs, wires and lane clock trees as in the top, on their own supply
xloads ph0 ph1 ph2 ph3 clks lclk0 lclk1 lclk2 lclk3 load 0 top_loads
.include bench/clkgen_loads.sp

.control
set num_threads=1
save clk4g clks ph0 ph1 ph2 ph3 lclk0 lclk1 lclk2 lclk3 vvdd#branch

* Keep loop values in the constant plot, visible from every run
let fmax = 0
let chain = 1
let first = 1
let tclk = 0
let tstep = 0
let tstop = 0
let tcheck = 0
let vsupply = 0
let half = 0
let high = 0
let low = 0
let npoints = 0
let last = 0
let steps = 0
let faults = 0
let step = 0
let i = 0
let expected = 0
let pass = 0

* Run each clock frequency, lowest first
foreach fghz 4 4.5 5 5.5 6 7
  let tclk = 1e-9/$fghz
  alterparam period = $&tclk
  reset
  let tstep = tclk/16
  let tstop = 2e-9 + 12*tclk
  tran $&tstep $&tstop 0 $&tstep
  let vsupply = v(vdd)[length(v(vdd)) - 1]
  let half = 0.5*vsupply
  let tcheck = 2e-9 + 2*tclk

  * Measure phase edges, gaps and lane clocks at 4 GHz
  * Preset each time to -1 before its meas, because a failed meas keeps the old value.
  if first
    let rise = vector(4)*0 - 1
    let fall = vector(4)*0 - 1
    let next = vector(4)*0 - 1
    let lane = vector(4)*0 - 1
    let k = 0
    repeat 4
      let tr = -1
      meas tran tr when v(ph$&k)=$&half rise=1 from=$&tcheck
      let rise[k] = tr
      let tf = -1
      meas tran tf when v(ph$&k)=$&half fall=1 from=$&tr
      let fall[k] = tf
      let k = k + 1
    end
    let k = 0
    repeat 4
      let j = k + 1 - 4*floor((k + 1)/4)
      let tfrom = fall[k] - tclk/2
      let tn = -1
      meas tran tn when v(ph$&j)=$&half rise=1 from=$&tfrom
      let next[k] = tn
      let tfrom = rise[k] - 2*tclk
      let tl = -1
      meas tran tl when v(lclk$&k)=$&half rise=1 from=$&tfrom
      let lane[k] = tl
      let k = k + 1
    end

    * Time every phase edge from the clks rise before it
    * The first clks rise after t - tclk is the one before t, as clks rises once a period.
    let after_clks = vector(8)*0 - 1
    let k = 0
    repeat 4
      let tfrom = rise[k] - tclk
      let tcs = -1
      meas tran tcs when v(clks)=$&half rise=1 from=$&tfrom
      let after_clks[2*k] = rise[k] - tcs
      let tfrom = fall[k] - tclk
      let tcs = -1
      meas tran tcs when v(clks)=$&half rise=1 from=$&tfrom
      let after_clks[2*k + 1] = fall[k] - tcs
      let k = k + 1
    end

    * Measure the duty and swing of clks, which the local buffers need whole
    let tcs = -1
    let tcsf = -1
    meas tran tcs when v(clks)=$&half rise=1 from=$&tcheck
    meas tran tcsf when v(clks)=$&half fall=1 from=$&tcs
    let tend = tcheck + 2e-9
    let clks_top = 0
    let clks_bottom = 0
    meas tran clks_top max v(clks) from=$&tcheck to=$&tend
    meas tran clks_bottom min v(clks) from=$&tcheck to=$&tend

    * Find the clk4g rising edges just before the ph0 edges
    let tfrom = rise[0] - tclk
    let tcr = -1
    meas tran tcr when v(clk4g)=$&half rise=1 from=$&tfrom
    let tfrom = fall[0] - tclk
    let tcf = -1
    meas tran tcf when v(clk4g)=$&half rise=1 from=$&tfrom
    let iavg = 0
    meas tran iavg avg vvdd#branch from=$&tcheck to=$&tend

    * Print only what was measured
    let edges_ok = (vecmin(rise) gt 0) and (vecmin(fall) gt 0)
    if edges_ok
      let track_ps = 1e12*vecmin(fall - rise)
      echo track_ps = $&track_ps
    else
      echo track_ps: a phase edge was not found
    end
    if edges_ok and (vecmin(next) gt 0)
      let nonoverlap_ps = 1e12*vecmin(next - fall)
      echo nonoverlap_ps = $&nonoverlap_ps
    else
      echo nonoverlap_ps: a phase edge was not found
    end
    if edges_ok and (vecmin(lane) gt 0)
      let lclk_skew_ps = 1e12*vecmax(abs(lane - rise))
      echo lclk_skew_ps = $&lclk_skew_ps
    else
      echo lclk_skew_ps: a phase or lane clock edge was not found
    end
    if edges_ok and (tcr gt 0) and (tcf gt 0)
      let ph0_rise_after_clk_ps = 1e12*(rise[0] - tcr)
      let ph0_fall_after_clk_ps = 1e12*(fall[0] - tcf)
      echo ph0_rise_after_clk_ps = $&ph0_rise_after_clk_ps
      echo ph0_fall_after_clk_ps = $&ph0_fall_after_clk_ps
    end
    if edges_ok and (vecmax(after_clks) lt tclk) and (vecmin(after_clks) ge 0)
      let phase_after_clks_min_ps = 1e12*vecmin(after_clks)
      let phase_after_clks_max_ps = 1e12*vecmax(after_clks)
      echo phase_after_clks_min_ps = $&phase_after_clks_min_ps
      echo phase_after_clks_max_ps = $&phase_after_clks_max_ps
    else
      echo phase_after_clks_ps: a phase or clks edge was not found
    end
    if (tcs gt 0) and (tcsf gt tcs)
      let clks_duty_pct = 100*(tcsf - tcs)/tclk
      let clks_swing_pct = 100*(clks_top - clks_bottom)/vsupply
      echo clks_duty_pct = $&clks_duty_pct
      echo clks_swing_pct = $&clks_swing_pct
    else
      echo clks_duty_pct: no clks edge was found
    end
    if iavg lt 0
      let idd_ma = -1e3*iavg
      echo idd_ma = $&idd_ma
    end
    let first = 0
  end

  * Sample the phases and follow the one-hot index
  let high = 0.9*vsupply
  let low = 0.1*vsupply
  linearize v(ph0) v(ph1) v(ph2) v(ph3)
  let nhigh = (v(ph0) gt high) + (v(ph1) gt high) + (v(ph2) gt high) + (v(ph3) gt high)
  let nlow = (v(ph0) lt low) + (v(ph1) lt low) + (v(ph2) lt low) + (v(ph3) lt low)
  let index = (v(ph1) gt high) + 2*(v(ph2) gt high) + 3*(v(ph3) gt high)
  let clean = (nhigh eq 1) and (nlow eq 3)
  let last = -1
  let steps = 0
  let faults = 0
  let i = 0
  let npoints = length(time)
  while i lt npoints
    if time[i] ge tcheck
      if nhigh[i] gt 1
        let faults = faults + 1
      end
      if clean[i] and (last ge 0) and (index[i] ne last)
        let step = index[i] - last
        if (step ne 1) and (step ne -3)
          let faults = faults + 1
        end
        let steps = steps + 1
      end
      if clean[i]
        let last = index[i]
      end
    end
    let i = i + 1
  end
  let expected = floor((tstop - tcheck)/tclk + 0.5)
  let pass = (faults eq 0) and (abs(steps - expected) le 1)
  echo rotation at $fghz GHz: $&steps of $&expected phase steps, $&faults faults
  if pass and chain
    let fmax = $fghz
  else
    let chain = 0
  end
end
echo f_max_ghz = $&fmax
.endc

.end
