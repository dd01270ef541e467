Comparator offset and decision bench

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../spice/output.sp
.include ../spice/comparator.sp

.param vdd=1.2
.option method=gear reltol=1e-3 rshunt=1e12 noinit

* input levels, A minus B = (ap - an) - (bp - bn) split evenly over the two halves
.param common=0.14
.param difference=0
.param order=0
.param order_before=0
.param clock_delay=0.3n
.param q_start=0

* supply
vsupply vdd 0 {vdd}

* halves through the transfer's resistance
* 714 ohm: 1/(1 GHz x 1.4 pF), one sampler's transferred capacitance each cycle
vap source_ap 0 {common + difference/4}
van source_an 0 {common - difference/4}
vbp source_bp 0 {common - difference/4}
vbn source_bn 0 {common + difference/4}
rap source_ap ap 714
ran source_an an 714
rbp source_bp bp 714
rbn source_bn bn 714

* IIR output with the halves apart, and the wires of the top
xout ap an bp bn 0 vdd 0 output
cw_ap ap 0 50f
cw_an an 0 50f
cw_bp bp 0 50f
cw_bn bn 0 50f

* cmp_clk and cmp_swap from logic outputs, 30 ps edges through 500 ohm
* clk rises after clock_delay and once more 1 ns later, and q is read 50 ps before that second edge
* swap moves from order_before to order at 0.1 ns
vclk source_clk 0 pulse(0 {vdd} {clock_delay} 30p 30p 470p 1n)
rclk source_clk clk 500
vswap source_swap 0 pwl(0 {order_before*vdd} 0.1n {order_before*vdd} 0.13n {order*vdd})
rswap source_swap swap 500

* comparator and the logic's input on q
xdut ap an bp bn clk swap q vdd 0 comparator
cq q 0 5f

* q starts at a set state, so a decision shows as a change
.ic v(q)={q_start*vdd}

.control
set num_threads=1
let supply = @vsupply[dc]
let half = supply / 2
let high = 0.8 * supply
let low = 0.2 * supply
save ap an bp bn clk q

* set the search range and steps, 4 uV at the end
let reach = 16m
let steps = 13

* Search in each order. A run starts from the operating point with swap held and q low, decides
* once, and reads the input before the clock and q before the next clock edge.
let failed = 0
let offsets = vector(2)
let gains = vector(2)
let order = 0
while order < 2
  alterparam order = $&order
  alterparam order_before = $&order
  alterparam clock_delay = 0.3n
  alterparam q_start = 0
  let rising = 1 - order

  * check both ends of the range
  alterparam difference = $&reach
  reset
  tran 5p 1.3n
  set run = "$curplot"
  let input = v(ap) - v(an) - v(bp) + v(bn)
  meas tran input_end find input at=0.25n > /dev/null
  meas tran q_end find v(q) at=1.25n > /dev/null
  setplot const
  let input_upper = {$run}.input_end
  let q_upper = {$run}.q_end
  destroy $run
  let bottom = -reach
  alterparam difference = $&bottom
  reset
  tran 5p 1.3n
  set run = "$curplot"
  let input = v(ap) - v(an) - v(bp) + v(bn)
  meas tran input_end find input at=0.25n > /dev/null
  meas tran q_end find v(q) at=1.25n > /dev/null
  setplot const
  let input_lower = {$run}.input_end
  let q_lower = {$run}.q_end
  destroy $run
  let gains[order] = (input_upper - input_lower) / (2 * reach)
  if rising eq 1
    let ends_ok = (q_upper gt high) & (q_lower lt low)
  else
    let ends_ok = (q_upper lt low) & (q_lower gt high)
  end
  if ends_ok eq 0
    echo "Error: with swap at $&order q does not change between -$&reach V and $&reach V"
    let failed = 1
  end

  * bisect between the ends
  let upper = reach
  let lower = -reach
  let step = 0
  while step < steps
    let middle = (upper + lower) / 2
    alterparam difference = $&middle
    reset
    tran 5p 1.3n
    set run = "$curplot"
    let input = v(ap) - v(an) - v(bp) + v(bn)
    meas tran input_end find input at=0.25n > /dev/null
    meas tran q_end find v(q) at=1.25n > /dev/null
    setplot const
    let input_middle = {$run}.input_end
    let q_middle = {$run}.q_end
    destroy $run
    if (q_middle gt half) eq rising
      let upper = middle
      let input_upper = input_middle
    else
      let lower = middle
      let input_lower = input_middle
    end
    let step = step + 1
  end
  let offsets[order] = (input_upper + input_lower) / 2
  let span = (input_upper - input_lower) * 1e6
  echo "swap $&order: $&steps steps, bracket $&span uV"
  let order = order + 1
end

* Decide at +1 mV and -1 mV on the pins in both orders. swap arrives from the other order 60 ns
* before the clock, the settling time of the preamplifier, and q starts at the wrong answer.
let decided = 0
let slowest = 0
let case = 0
while case < 4
  let order = floor(case / 2)
  let sign = 1 - 2 * (case - 2 * order)
  let target = sign * 1m / gains[order]
  let answer = (sign gt 0) eq (order eq 0)
  let other = 1 - order
  let wrong = 1 - answer
  alterparam order = $&order
  alterparam order_before = $&other
  alterparam clock_delay = 60.3n
  alterparam q_start = $&wrong
  alterparam difference = $&target
  reset
  tran 20p 61.3n
  set run = "$curplot"
  meas tran q_end find v(q) at=61.25n > /dev/null
  setplot const
  let q_case = {$run}.q_end
  if answer eq 1
    let right = q_case gt high
  else
    let right = q_case lt low
  end
  if right eq 1
    setplot $run
    meas tran clock_edge when v(clk)=$&half rise=1 > /dev/null
    meas tran q_edge when v(q)=$&half cross=last > /dev/null
    setplot const
    let took = ({$run}.q_edge - {$run}.clock_edge) * 1e12
    if took gt slowest
      let slowest = took
    end
    let decided = decided + 1
  else
    echo "swap $&order, $&sign mV: q reads $&q_case V, the wrong answer or none"
  end
  destroy $run
  let case = case + 1
end

* report the offsets as A minus B where q changes, with swap low and with swap high
if failed eq 0
  let offset_mv = offsets[0] * 1000
  let offset_swap_mv = offsets[1] * 1000
  echo "offset_mv = $&offset_mv"
  echo "offset_swap_mv = $&offset_swap_mv"
end
let decide_ok = decided eq 4
echo "decide_ok = $&decide_ok"
if decided eq 4
  echo "decide_ps = $&slowest"
end
.endc

.end
