Trim bench of one sampler

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../spice/slice_array.sp
.include ../spice/sampler_switches.sp
.include ../spice/sampler.sp
.include ../spice/termination.sp

.param vdd=1.2
.option method=gear reltol=1e-3
* every switch of the sampler is open at t = 0, and the shunts give the floating nodes an operating point
.option rshunt=1e12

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

* 4 GHz sampler clock through 50 ohm, rising about 90 ps before each phase edge, as clks does
vclk clock 0 pulse(0 {vdd} 193p 25p 25p 100p 250p)
rclk clock clk 50

* coefficient and trim bits through 100 ohm
* the control section writes each waveform before the run
ven0 drive_en0 0 pwl(0 0 1n 0)
ren0 drive_en0 en0 100
ven1 drive_en1 0 pwl(0 0 1n 0)
ren1 drive_en1 en1 100
ven2 drive_en2 0 pwl(0 0 1n 0)
ren2 drive_en2 en2 100
ven3 drive_en3 0 pwl(0 0 1n 0)
ren3 drive_en3 en3 100
ven4 drive_en4 0 pwl(0 0 1n 0)
ren4 drive_en4 en4 100
ven5 drive_en5 0 pwl(0 0 1n 0)
ren5 drive_en5 en5 100
ven6 drive_en6 0 pwl(0 0 1n 0)
ren6 drive_en6 en6 100
ven7 drive_en7 0 pwl(0 0 1n 0)
ren7 drive_en7 en7 100
ven8 drive_en8 0 pwl(0 0 1n 0)
ren8 drive_en8 en8 100
ven9 drive_en9 0 pwl(0 0 1n 0)
ren9 drive_en9 en9 100
ven10 drive_en10 0 pwl(0 0 1n 0)
ren10 drive_en10 en10 100
ven11 drive_en11 0 pwl(0 0 1n 0)
ren11 drive_en11 en11 100
ven12 drive_en12 0 pwl(0 0 1n 0)
ren12 drive_en12 en12 100
ven13 drive_en13 0 pwl(0 0 1n 0)
ren13 drive_en13 en13 100
ven14 drive_en14 0 pwl(0 0 1n 0)
ren14 drive_en14 en14 100
ven15 drive_en15 0 pwl(0 0 1n 0)
ren15 drive_en15 en15 100
ven16 drive_en16 0 pwl(0 0 1n 0)
ren16 drive_en16 en16 100
ven17 drive_en17 0 pwl(0 0 1n 0)
ren17 drive_en17 en17 100
ven18 drive_en18 0 pwl(0 0 1n 0)
ren18 drive_en18 en18 100
ven19 drive_en19 0 pwl(0 0 1n 0)
ren19 drive_en19 en19 100
ven20 drive_en20 0 pwl(0 0 1n 0)
ren20 drive_en20 en20 100
ven21 drive_en21 0 pwl(0 0 1n 0)
ren21 drive_en21 en21 100
ven22 drive_en22 0 pwl(0 0 1n 0)
ren22 drive_en22 en22 100
ven23 drive_en23 0 pwl(0 0 1n 0)
ren23 drive_en23 en23 100
ven24 drive_en24 0 pwl(0 0 1n 0)
ren24 drive_en24 en24 100
ven25 drive_en25 0 pwl(0 0 1n 0)
ren25 drive_en25 en25 100
ven26 drive_en26 0 pwl(0 0 1n 0)
ren26 drive_en26 en26 100
ven27 drive_en27 0 pwl(0 0 1n 0)
ren27 drive_en27 en27 100
ven28 drive_en28 0 pwl(0 0 1n 0)
ren28 drive_en28 en28 100
ven29 drive_en29 0 pwl(0 0 1n 0)
ren29 drive_en29 en29 100
ven30 drive_en30 0 pwl(0 0 1n 0)
ren30 drive_en30 en30 100
vdm0 drive_dm0 0 pwl(0 0 1n 0)
rdm0 drive_dm0 dm0 100
vdm1 drive_dm1 0 pwl(0 0 1n 0)
rdm1 drive_dm1 dm1 100
vdm2 drive_dm2 0 pwl(0 0 1n 0)
rdm2 drive_dm2 dm2 100
vdm3 drive_dm3 0 pwl(0 0 1n 0)
rdm3 drive_dm3 dm3 100
vdm4 drive_dm4 0 pwl(0 0 1n 0)
rdm4 drive_dm4 dm4 100
vsign drive_sign 0 pwl(0 0 1n 0)
rsign drive_sign sign 100
vtx drive_tx 0 pwl(0 0 1n 0)
rtx drive_tx tx 100
vtrim0 drive_trim0 0 pwl(0 0 1n 0)
rtrim0 drive_trim0 trim0 100
vtrim1 drive_trim1 0 pwl(0 0 1n 0)
rtrim1 drive_trim1 trim1 100
vtrim2 drive_trim2 0 pwl(0 0 1n 0)
rtrim2 drive_trim2 trim2 100
vtrim3 drive_trim3 0 pwl(0 0 1n 0)
rtrim3 drive_trim3 trim3 100
vtrim4 drive_trim4 0 pwl(0 0 1n 0)
rtrim4 drive_trim4 trim4 100
vtrim5 drive_trim5 0 pwl(0 0 1n 0)
rtrim5 drive_trim5 trim5 100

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
let supply = @vsupply[dc]

* build the cycle table: idle, codes -31 to -1, -0, +0, +1 to +31, trim steps
let cycles = 73
let magnitude = vector(cycles) * 0
let negative = vector(cycles) * 0
let transfer = vector(cycles) * 0 + 1
let trim = vector(cycles) * 0 + 32
let measured = vector(cycles) * 0
let n = 0
while n < 3
  let transfer[n] = 0
  let n = n + 1
end
while n < 34
  let magnitude[n] = 34 - n
  let negative[n] = 1
  let measured[n] = 1
  let n = n + 1
end
let negative[34] = 1
let measured[34] = 1
let measured[35] = 1
let n = 36
while n < 67
  let magnitude[n] = n - 35
  let measured[n] = 1
  let n = n + 1
end

* hold each trim code for one cycle before the measured share
let n = 67
while n < cycles
  let magnitude[n] = 31
  let magnitude[n+1] = 31
  let measured[n+1] = 1
  let n = n + 2
end
* the sweep already holds +31 at trim 32
let measured[70] = 0
let trim[67] = 0
let trim[68] = 0
let trim[71] = 63
let trim[72] = 63

* change the coefficient bits at the start of each cycle, while the drivers hold the last share's bits
* at every corner; change the trim bits 180 ps into the next cycle, after that share's C_SH switch has
* opened even at slow
let points = vector(4 * cycles - 2)
let trim_points = vector(4 * cycles - 2)
let n = 1
while n < cycles
  let points[4*n-2] = (n - 1) * 1n + 1000p
  let points[4*n] = (n - 1) * 1n + 1030p
  let trim_points[4*n-2] = (n - 1) * 1n + 1180p
  let trim_points[4*n] = (n - 1) * 1n + 1210p
  let n = n + 1
end

* write one waveform for each bit
let index = 0
foreach bit en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 dm0 dm1 dm2 dm3 dm4 sign tx trim0 trim1 trim2 trim3 trim4 trim5
  if index < 31
    let level = magnitude gt index
  end
  if index ge 31 & index < 36
    let place = index - 31
    let level = 1 - (floor(magnitude / 2^place) - 2 * floor(magnitude / 2^(place+1)))
  end
  if index = 36
    let level = negative
  end
  if index = 37
    let level = transfer
  end
  let waveform = points
  if index ge 38
    let place = index - 38
    let level = floor(trim / 2^place) - 2 * floor(trim / 2^(place+1))
    let waveform = trim_points
  end
  let waveform[1] = level[0] * supply
  let n = 1
  while n < cycles
    let waveform[4*n-1] = level[n-1] * supply
    let waveform[4*n+1] = level[n] * supply
    let n = n + 1
  end
  alter v$bit pwl = waveform
  let index = index + 1
end

save v(xdut.s) v(xdut.b) v(xdut.xswitches.share)
tran 20p 74n

* sample V(s) - V(b) as the C_SH switch starts to open
* share ends 700 to 1120 ps into its cycle from fast to slow, so the time is taken from the switch gate
shell rm -f trim_weights.txt
let vsb = v(xdut.s) - v(xdut.b)
let vs = v(xdut.s)
let vb = v(xdut.b)
let level = 0.9 * supply
let n = 0
while n < cycles
  if measured[n] = 1
    let start = n * 1n + 550p
    let stop = n * 1n + 1250p
    let closing = 0
    meas tran closing when v(xdut.xswitches.share)=$&level fall=1 from=$&start to=$&stop > /dev/null
    if closing = 0
      echo "Error: share never fell in cycle $&n, no line written"
    else
      meas tran sample find vsb at=$&closing > /dev/null
      meas tran sample_s find vs at=$&closing > /dev/null
      meas tran sample_b find vb at=$&closing > /dev/null
      let code = magnitude[n]
      let code_trim = trim[n]
      if negative[n] = 1
        echo "-$&code $&code_trim $&sample_s $&sample_b" >> trim_weights.txt
      else
        echo "$&code $&code_trim $&sample_s $&sample_b" >> trim_weights.txt
      end
    end
    if n = 35
      let vsb_zero = sample
    end
    if n = 66
      let vsb_pos31 = sample
    end
  end
  let n = n + 1
end
echo "vsb_pos31 = $&vsb_pos31"
echo "vsb_zero = $&vsb_zero"
.endc

.end
