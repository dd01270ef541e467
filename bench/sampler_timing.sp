Sampler timing bench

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

* supply from power-up
vsupply vdd 0 pwl(0 0 500p {vdd})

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
save vdd clk4g ph0 ph1 ph2 ph3 clks
save xs0.xswitches.sample xs0.xswitches.track xs0.xswitches.share xs0.xswitches.xslice0.join xs0.xswitches.straight xs0.xswitches.reset
save xs1.xswitches.sample xs1.xswitches.track xs1.xswitches.share xs1.xswitches.xslice0.join xs1.xswitches.cross xs1.xswitches.reset
save xs2.xswitches.sample xs2.xswitches.track xs2.xswitches.share xs2.xswitches.xslice0.join xs2.xswitches.straight xs2.xswitches.reset
save xs3.xswitches.sample xs3.xswitches.track xs3.xswitches.share xs3.xswitches.xslice0.join xs3.xswitches.cross xs3.xswitches.reset
tran 5p 9n

* Name each sampler's gates by number for the loops below
let smp0 = v(xs0.xswitches.sample)
let smp1 = v(xs1.xswitches.sample)
let smp2 = v(xs2.xswitches.sample)
let smp3 = v(xs3.xswitches.sample)
let trk0 = v(xs0.xswitches.track)
let trk1 = v(xs1.xswitches.track)
let trk2 = v(xs2.xswitches.track)
let trk3 = v(xs3.xswitches.track)
let shr0 = v(xs0.xswitches.share)
let shr1 = v(xs1.xswitches.share)
let shr2 = v(xs2.xswitches.share)
let shr3 = v(xs3.xswitches.share)
let join0 = v(xs0.xswitches.xslice0.join)
let join1 = v(xs1.xswitches.xslice0.join)
let join2 = v(xs2.xswitches.xslice0.join)
let join3 = v(xs3.xswitches.xslice0.join)
let xfr0 = v(xs0.xswitches.straight)
let xfr1 = v(xs1.xswitches.cross)
let xfr2 = v(xs2.xswitches.straight)
let xfr3 = v(xs3.xswitches.cross)
let rst0 = v(xs0.xswitches.reset)
let rst1 = v(xs1.xswitches.reset)
let rst2 = v(xs2.xswitches.reset)
let rst3 = v(xs3.xswitches.reset)

* Keep loop values in the constant plot, visible after every meas
let supply = v(vdd)[length(v(vdd)) - 1]
let half = 0.5*supply
let low = 0.2*supply
let edges = vector(5)*0 - 1
let window = vector(4)*0 + 1e-9
let lead = vector(4)*0 + 1e-9
let overlap = vector(4)*0 + 1e-9
let gap20 = vector(4)*0 + 1e-9
let gapts = vector(4)*0 + 1e-9
let gaprt = vector(4)*0 + 1e-9
let gapsx = vector(4)*0 + 1e-9
let found = 1

* Sampling edges in time order from 6 ns: samplers 0, 1, 2, 3, then 0 again
let from = 6n
let k = 0
repeat 5
  let j = k - 4*floor(k/4)
  let t = -1
  meas tran t when smp$&j=$&half fall=1 from=$&from
  let edges[k] = t
  let from = t + 20p
  if t le 0
    let found = 0
  end
  let k = k + 1
end

* Windows of each sampler around its own sampling edge
let k = 0
repeat 4
  let tsf = edges[k]
  let a = tsf - 400p
  let tsr = -1
  meas tran tsr when smp$&k=$&half rise=1 from=$&a
  let a = tsf - 100p
  let ttf = -1
  meas tran ttf when trk$&k=$&half fall=1 from=$&a
  let a = ttf - 400p
  let ttr = -1
  meas tran ttr when trk$&k=$&half rise=1 from=$&a
  let a = ttr - 200p
  let trp = -1
  meas tran trp when rst$&k=$&half fall=1 from=$&a
  let a = tsf - 50p
  let tshr = -1
  meas tran tshr when shr$&k=$&half rise=1 from=$&a
  let tshf = -1
  meas tran tshf when shr$&k=$&half fall=1 from=$&tshr
  let a = ttf - 100p
  let tjr = -1
  meas tran tjr when join$&k=$&half rise=1 from=$&a
  let tjf = -1
  meas tran tjf when join$&k=$&half fall=1 from=$&tjr
  let a = tshf - 50p
  let txr = -1
  let txf = -1
  let tx20 = -1
  meas tran txr when xfr$&k=$&half rise=1 from=$&a
  meas tran txf when xfr$&k=$&half fall=1 from=$&txr
  meas tran tx20 when xfr$&k=$&low fall=1 from=$&txr
  let a = txf - 100p
  let trr = -1
  meas tran trr when rst$&k=$&half rise=1 from=$&a
  let tr20 = -1
  meas tran tr20 when rst$&k=$&low rise=1 from=$&a
  let trf = -1
  meas tran trf when rst$&k=$&half fall=1 from=$&trr

  let times = vector(14)
  let times[0] = tsr
  let times[1] = ttf
  let times[2] = ttr
  let times[3] = trp
  let times[4] = tshr
  let times[5] = tshf
  let times[6] = tjr
  let times[7] = tjf
  let times[8] = txr
  let times[9] = txf
  let times[10] = tx20
  let times[11] = trr
  let times[12] = tr20
  let times[13] = trf
  if vecmin(times) le 0 or tsf le 0
    let found = 0
    echo sampler $&k: an edge was not found
  else
    let w_sample = 1e12*(tsf - tsr)
    let w_track = 1e12*(ttf - ttr)
    let w_share = 1e12*(tshf - tshr)
    let w_transfer = 1e12*(txf - txr)
    let w_reset = 1e12*(trf - trr)
    let ws = vector(5)
    let ws[0] = w_sample
    let ws[1] = w_track
    let ws[2] = w_share
    let ws[3] = w_transfer
    let ws[4] = w_reset
    let window[k] = vecmin(ws)
    let lead[k] = 1e12*(ttf - tsf)
    let tlast = tshf
    if tjf lt tshf
      let tlast = tjf
    end
    let tfirst = tshr
    if tjr gt tshr
      let tfirst = tjr
    end
    let overlap[k] = 1e12*(tlast - tfirst)
    let gap20[k] = 1e12*(tr20 - tx20)
    let gapts[k] = 1e12*(tjr - ttf)
    let gaprt[k] = 1e12*(ttr - trp)
    let gapsx[k] = 1e12*(txr - tshf)
    echo sampler $&k windows ps: sample $&w_sample track $&w_track share $&w_share transfer $&w_transfer reset $&w_reset
    let g1 = lead[k]
    let g2 = gapts[k]
    let g3 = gapsx[k]
    let g4 = gaprt[k]
    let g5 = gap20[k]
    let g6 = overlap[k]
    echo sampler $&k gaps ps: sample to track fall $&g1, track to join0 $&g2, share to transfer $&g3, reset to track $&g4, transfer to reset at 20% $&g5, share with join0 $&g6
  end
  let k = k + 1
end

if found
  let spacing = vector(4)
  let k = 0
  repeat 4
    let spacing[k] = 1e12*(edges[k+1] - edges[k])
    let k = k + 1
  end
  echo sampling edge spacing ps: $&spacing
  let window_min_ps = vecmin(window)
  let sample_lead_ps = vecmin(lead)
  let share_join_ps = vecmin(overlap)
  let transfer_reset_gap_ps = vecmin(gap20)
  let track_join_gap_ps = vecmin(gapts)
  let reset_track_gap_ps = vecmin(gaprt)
  let share_transfer_gap_ps = vecmin(gapsx)
  let edge_spacing_err_ps = vecmax(abs(spacing - 250))
  echo window_min_ps = $&window_min_ps
  echo sample_lead_ps = $&sample_lead_ps
  echo share_join_ps = $&share_join_ps
  echo transfer_reset_gap_ps = $&transfer_reset_gap_ps
  echo track_join_gap_ps = $&track_join_gap_ps
  echo reset_track_gap_ps = $&reset_track_gap_ps
  echo share_transfer_gap_ps = $&share_transfer_gap_ps
  echo edge_spacing_err_ps = $&edge_spacing_err_ps
else
  echo Error: an edge of the sampler windows was not found, no figure printed
end
.endc

.end
