Sampler match bench

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../spice/slice_array.sp
.include ../spice/sampler_switches.sp
.include ../spice/sampler.sp
.include ../spice/termination.sp

.param vdd=1.2
.option method=gear reltol=1e-3 rshunt=1e12

* supply
vsupply vdd 0 {vdd}

* rf source, pad and termination
vrf source 0 0.2
rsource source rf 50
cpad rf 0 100f
xtermination rf 0 termination

* phases through 50 ohm, 25 ps edges
vtrk phase0 0 pulse(0 {vdd} 100p 25p 25p 175p 1n)
vshr phase1 0 pulse(0 {vdd} 350p 25p 25p 175p 1n)
vxfr phase2 0 pulse(0 {vdd} 600p 25p 25p 175p 1n)
vrst phase3 0 pulse(0 {vdd} 850p 25p 25p 175p 1n)
rtrk phase0 trk 50
rshr phase1 shr 50
rxfr phase2 xfr 50
rrst phase3 rst 50

* 4 GHz sampler clock through 50 ohm, as in the trim bench
vclk clock 0 pulse(0 {vdd} 193p 25p 25p 100p 250p)
rclk clock clk 50

* coefficient and trim bits through 100 ohm
* Each cycle is 1 ns. Cycle 0 has no share yet, 1 starts the sampler, and 2 and 3 give +31 and +0 at trim 32.
* Trims 0 and 63 each hold for a cycle (4, 6) before the one that is read (5, 7), because the C_SH reset
* leaves part of the last share behind, and the first share at a new code reads about 0.25% off.
* Only codes +0 and +31 are used, so every enable bit follows one source and every dummy bit another.
* The bits of cycle n change at n ns + 150 ps, while the drivers hold the share before it at every corner.
* The trim bits change at n ns + 190 ps, after the C_SH switch of cycle n - 1 has opened at slow and
* before its reset ends at fast, so the reset clears a newly connected trim capacitor.
ven drive_en 0 pwl(0 {vdd} 3.15n {vdd} 3.18n 0 4.15n 0 4.18n {vdd})
ren0 drive_en en0 100
ren1 drive_en en1 100
ren2 drive_en en2 100
ren3 drive_en en3 100
ren4 drive_en en4 100
ren5 drive_en en5 100
ren6 drive_en en6 100
ren7 drive_en en7 100
ren8 drive_en en8 100
ren9 drive_en en9 100
ren10 drive_en en10 100
ren11 drive_en en11 100
ren12 drive_en en12 100
ren13 drive_en en13 100
ren14 drive_en en14 100
ren15 drive_en en15 100
ren16 drive_en en16 100
ren17 drive_en en17 100
ren18 drive_en en18 100
ren19 drive_en en19 100
ren20 drive_en en20 100
ren21 drive_en en21 100
ren22 drive_en en22 100
ren23 drive_en en23 100
ren24 drive_en en24 100
ren25 drive_en en25 100
ren26 drive_en en26 100
ren27 drive_en en27 100
ren28 drive_en en28 100
ren29 drive_en en29 100
ren30 drive_en en30 100
vdm drive_dm 0 pwl(0 0 3.15n 0 3.18n {vdd} 4.15n {vdd} 4.18n 0)
rdm0 drive_dm dm0 100
rdm1 drive_dm dm1 100
rdm2 drive_dm dm2 100
rdm3 drive_dm dm3 100
rdm4 drive_dm dm4 100
vsign drive_sign 0 0
rsign drive_sign sign 100
vtx drive_tx 0 {vdd}
rtx drive_tx tx 100
vtrim_low drive_trim_low 0 pwl(0 0 6.19n 0 6.22n {vdd})
rtrim0 drive_trim_low trim0 100
rtrim1 drive_trim_low trim1 100
rtrim2 drive_trim_low trim2 100
rtrim3 drive_trim_low trim3 100
rtrim4 drive_trim_low trim4 100
vtrim_high drive_trim_high 0 pwl(0 {vdd} 4.19n {vdd} 4.22n 0 6.19n 0 6.22n {vdd})
rtrim5 drive_trim_high trim5 100

* output load
cload outp outn 5.5p
coutp outp 0 0.5p
coutn outn 0 0.5p
rleakp outp 0 50k
rleakn outn 0 50k

xdut rf outp outn trk shr xfr rst clk
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30
+ dm0 dm1 dm2 dm3 dm4 sign tx trim0 trim1 trim2 trim3 trim4 trim5 vdd 0 sampler

.control
set num_threads=1
let supply = @vsupply[dc]
let half = 0.5 * supply
let level = 0.9 * supply
save rf v(xdut.s) v(xdut.b) v(xdut.xswitches.share) v(xdut.xswitches.sample)
tran 5p 8.25n

* read V(s) - V(b) as the C_SH switch starts to open in cycles 2, 3, 5 and 7
* The sampler's windows lag the phases by up to a cycle at slow, so each time is taken from its gate.
let vsb = v(xdut.s) - v(xdut.b)
let cycles = vector(4)
let cycles[0] = 2
let cycles[1] = 3
let cycles[2] = 5
let cycles[3] = 7
let weights = vector(4) * 0
let pins = vector(4) * 0
let found = 1
let k = 0
while k < 4
  let start = cycles[k] * 1n + 400p
  let finish = start + 1n
  let closing = 0
  meas tran closing when v(xdut.xswitches.share)=$&level fall=1 from=$&start to=$&finish
  let start = closing - 400p
  let sampling = 0
  meas tran sampling when v(xdut.xswitches.sample)=$&half fall=1 from=$&start to=$&closing

  * take the pin level from a quiet stretch before track, so the sampler's own kicks stay out of it
  if closing > 0 and sampling > 0
    let start = sampling - 500p
    let finish = sampling - 300p
    meas tran weight find vsb at=$&closing
    meas tran pin avg v(rf) from=$&start to=$&finish
    let weights[k] = weight
    let pins[k] = pin
  else
    let found = 0
  end
  let k = k + 1
end

if found = 0
  echo "Error: a share or sampling edge was not found, no figure printed"
else
  echo "weights V at +31, +0, +31 trim 0, +31 trim 63: $&weights"
  let gain31 = weights[0] / pins[0]
  let gain31_net = (weights[0] - weights[1]) / pins[0]
  let offset_slices = 31 * weights[1] / (weights[0] - weights[1])
  let trim_step_pct = 100 * (weights[2] - weights[3]) / (63 * weights[0])
  echo "gain31 = $&gain31"
  echo "gain31_net = $&gain31_net"
  echo "offset_slices = $&offset_slices"
  echo "trim_step_pct = $&trim_step_pct"
end
.endc

.end
