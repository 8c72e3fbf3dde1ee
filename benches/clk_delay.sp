clk_delay bench, one line swept through all 64 taps by a slow binary count
.include circuits/txclk_buf.sp
.include circuits/ser_mux2.sp
.include circuits/clk_delay.sp

.csparam half={vddtx/2}
.csparam vsup={vddtx}
.csparam slot=4.5n
.csparam start=3n

* supplies, the line on its own source for its power
vtx sup 0 dc {vddtx}
vline line 0 dc {vddtx}

* clock from 3 ns, after the line has settled from the all-zero start
vck src 0 pulse(0 {vddtx} 3n 40p 40p 460p 1n)
rsrc src ck 50
xbuf ck in sup 0 txclk_buf

* binary count, one tap a slot from 3 ns, so the changes walk through the period
vs0 sel0 0 pulse(0 {vddtx} {3n+4.5n} 50p 50p {4.5n-50p} {9n})
vs1 sel1 0 pulse(0 {vddtx} {3n+9n} 50p 50p {9n-50p} {18n})
vs2 sel2 0 pulse(0 {vddtx} {3n+18n} 50p 50p {18n-50p} {36n})
vs3 sel3 0 pulse(0 {vddtx} {3n+36n} 50p 50p {36n-50p} {72n})
vs4 sel4 0 pulse(0 {vddtx} {3n+72n} 50p 50p {72n-50p} {144n})
vs5 sel5 0 pulse(0 {vddtx} {3n+144n} 50p 50p {144n-50p} {288n})
rs0 sel0 s0 200
rs1 sel1 s1 200
rs2 sel2 s2 200
rs3 sel3 s3 200
rs4 sel4 s4 200
rs5 sel5 s5 200

xdut in s0 s1 s2 s3 s4 s5 out line 0 clk_delay
xmuxp 0 sup out clkp sup 0 ser_mux2
xmuxn sup 0 out clkn sup 0 ser_mux2
xwire out 0 cparasitic c=25f

.control
set num_threads=1
* the select flops hold either state at the operating point, so the run starts from zero
tran 5p 292n 0 20p uic

let dly = vector(64)
let duty = vector(64)
let good = 1

* tap 0 from the first clock edge into the quiet line
let tin = -1
let tout = -1
meas tran tin when v(in)=$&half rise=1 > /dev/null
meas tran tout when v(out)=$&half rise=1 td=$&tin > /dev/null
if tin lt 0 or tout lt tin
  let good = 0
end
let prev = tout - tin

* each tap from the first clock edge that enters the line after the new select
* has switched, because a change of the lowest tree level also moves the load on
* the line nodes under the edges in flight
let j = 0
while j < 64
  let tfrom = start + j * slot + 1.3n
  let tin = -1
  let tout = -1
  let tfall = -1
  meas tran tin when v(in)=$&half rise=1 td=$&tfrom > /dev/null
  let tlook = tin + prev - 450p
  meas tran tout when v(out)=$&half rise=1 td=$&tlook > /dev/null
  meas tran tfall when v(out)=$&half fall=1 td=$&tout > /dev/null
  if tin lt 0 or tout lt tin or tfall lt tout or tfall gt start + (j + 1) * slot + 0.6n
    let good = 0
  end
  let dly[j] = (tout - tin) * 1e12
  let duty[j] = (tfall - tout) / 1n * 100
  let prev = tout - tin
  let j = j + 1
end

* narrowest high and low output pulse over the sweep
let pulse = 1
let count = 0
let trise = -1
meas tran trise when v(out)=$&half rise=1 td=$&start > /dev/null
let tend = start + 64 * slot - 1.2n
while trise gt 0 and trise lt tend
  let tfall = -1
  let tnext = -1
  meas tran tfall when v(out)=$&half fall=1 td=$&trise > /dev/null
  meas tran tnext when v(out)=$&half rise=1 td=$&tfall > /dev/null
  if tfall lt trise or tnext lt tfall
    let good = 0
    break
  end
  let high = tfall - trise
  let low = tnext - tfall
  if high lt pulse
    let pulse = high
  end
  if low lt pulse
    let pulse = low
  end
  let trise = tnext
  let count = count + 1
end
let pulse = pulse * 1e12
echo "dly_sweep_pulses = $&count"

if good = 1
  let steps = dly[1,63] - dly[0,62]
  let tap0 = dly[0]
  let range = dly[63] - dly[0]
  let stepmax = vecmax(steps)
  let stepmin = vecmin(steps)
  let monotonic = stepmin gt 0
  let dutymin = vecmin(duty)
  let dutymax = vecmax(duty)
  echo "dly_tap0_ps = $&tap0"
  echo "dly_range_ps = $&range"
  echo "dly_step_ps = $&stepmax"
  echo "dly_step_min_ps = $&stepmin"
  echo "dly_monotonic = $&monotonic"
  echo "dly_duty_min_pct = $&dutymin"
  echo "dly_duty_max_pct = $&dutymax"
  echo "dly_sweep_pulse_ps = $&pulse"

  * a plot without a time scale, so wrdata writes tap number and value
  setplot new
  let delay_ps = tran1.dly
  let duty_pct = tran1.duty
  wrdata clk_delay_taps.txt delay_ps
  wrdata clk_delay_duty.txt duty_pct
  setplot tran1
else
  echo "clk_delay: an edge is missing, no delay figures"
end

* power at tap 32 over the last two periods of its slot
let pfrom = start + 33 * slot - 2n
let pto = start + 33 * slot
let iline = 0
meas tran iline avg i(vline) from=$&pfrom to=$&pto > /dev/null
let pline = -iline * vsup * 1e6
if pline gt 0
  echo "dly_power_uw = $&pline"
end
.endc
.end
