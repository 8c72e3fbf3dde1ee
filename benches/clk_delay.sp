clk_delay bench, the sixteen taps in turn from one 1 GHz clock
.include circuits/txclk_buf.sp
.include circuits/ser_mux2.sp
.include circuits/clk_delay.sp

.csparam half={vddtx/2}
.csparam vsup={vddtx}

* supplies, the line on its own source for its power
vtx sup 0 dc {vddtx}
vline line 0 dc {vddtx}

* tap select, set before each run
vs0 s0 0 dc 0
vs1 s1 0 dc 0
vs2 s2 0 dc 0
vs3 s3 0 dc 0

vck src 0 pulse(0 {vddtx} 1n 40p 40p 460p 1n)
rsrc src ck 50
xbuf ck in sup 0 txclk_buf
xdut in s0 s1 s2 s3 out line 0 clk_delay
xmuxp 0 sup out clkp sup 0 ser_mux2
xmuxn sup 0 out clkn sup 0 ser_mux2
xwire out 0 cparasitic c=25f

.control
set num_threads=1
save v(in) v(out) i(vline)

* results live in the constants plot, which every run's plot sees
setplot const
let dly = vector(16)
let duty = vector(16)
let missing = vector(16) * 0
let iline = vector(16) * 0 + 1
let tend = 4n

* one run a tap, each ending a little after the tap's second falling edge
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let code = $k
  let v0 = (code - 2 * floor(code / 2)) * vsup
  let v1 = (floor(code / 2) - 2 * floor(code / 4)) * vsup
  let v2 = (floor(code / 4) - 2 * floor(code / 8)) * vsup
  let v3 = floor(code / 8) * vsup
  alter vs0 dc = $&v0
  alter vs1 dc = $&v1
  alter vs2 dc = $&v2
  alter vs3 dc = $&v3
  if code = 8
    let tend = max(tend, 5n)
  end
  tran 5p $&tend 0 20p
  let tin = -1
  let tout = -1
  meas tran tin when v(in)=$&half rise=2 > /dev/null
  meas tran tout when v(out)=$&half rise=2 > /dev/null

  * an end guessed too early runs the tap again for the whole 5.8 ns, found from the
  * lowest output after the rise, since a failed measure fails the deck
  let tlast = time[length(time) - 1]
  let vlow = 2 * vsup
  if tout gt 0
    meas tran vlow min v(out) from=$&tout to=$&tlast > /dev/null
  end
  if vlow gt half
    tran 5p 5.8n 0 20p
    let tin = -1
    let tout = -1
    meas tran tin when v(in)=$&half rise=2 > /dev/null
    meas tran tout when v(out)=$&half rise=2 > /dev/null
  end
  let tfall = -1
  meas tran tfall when v(out)=$&half fall=2 > /dev/null
  if tin lt 0 or tout lt 0 or tfall lt tout
    let missing[$k] = 1
  end
  let dly[$k] = (tout - tin) * 1e12
  let duty[$k] = (tfall - tout) / 1n * 100

  * power of the tap 8 line over two whole periods
  if code = 8
    let itap8 = 1
    meas tran itap8 avg i(vline) from=3n to=5n > /dev/null
    let iline[$k] = itap8
  end

  * the next tap's edges come about one step later
  let tend = tfall + 0.3n
  if tfall lt 0
    let tend = 5.8n
  end
end

if vecmax(missing) = 0
  let steps = dly[1,15] - dly[0,14]
  let tap0 = dly[0]
  let range = dly[15] - dly[0]
  let stepmax = vecmax(steps)
  let stepmin = vecmin(steps)
  let dutymin = vecmin(duty)
  let dutymax = vecmax(duty)
  echo "dly_tap0_ps = $&tap0"
  echo "dly_range_ps = $&range"
  echo "dly_step_ps = $&stepmax"
  echo "dly_step_min_ps = $&stepmin"
  echo "dly_duty_min_pct = $&dutymin"
  echo "dly_duty_max_pct = $&dutymax"

  * a plot of its own for the tap tables, whose second column the lane reads
  setplot new
  let delay_ps = const.dly
  let duty_pct = const.duty
  wrdata clk_delay_taps.txt delay_ps
  wrdata clk_delay_duty.txt duty_pct
else
  echo "clk_delay: an edge is missing, no delay figures"
end

if iline[8] lt 0
  let ptap8 = -iline[8] * vsup * 1e6
  echo "dly_power_uw = $&ptap8"
else
  echo "clk_delay: no tap 8 line current, no power figure"
end
.endc
.end
