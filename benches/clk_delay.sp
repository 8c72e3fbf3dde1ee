clk_delay bench, all sixteen taps side by side from one 1 GHz clock
.include circuits/txclk_buf.sp
.include circuits/ser_mux2.sp
.include circuits/clk_delay.sp

.csparam half={vddtx/2}
.csparam vsup={vddtx}

* supplies, the tap 8 line on its own source for its power
vtx sup 0 dc {vddtx}
vline line 0 dc {vddtx}
vtap8 line8 0 dc {vddtx}

vck src 0 pulse(0 {vddtx} 1n 40p 40p 460p 1n)

* tap 0
rsrc0 src ck0 50
xbuf0 ck0 in0 sup 0 txclk_buf
xdut0 in0 0 0 0 0 out0 line 0 clk_delay
xmuxp0 0 sup out0 clkp0 sup 0 ser_mux2
xmuxn0 sup 0 out0 clkn0 sup 0 ser_mux2
xwire0 out0 0 cparasitic c=25f

* tap 1
rsrc1 src ck1 50
xbuf1 ck1 in1 sup 0 txclk_buf
xdut1 in1 sup 0 0 0 out1 line 0 clk_delay
xmuxp1 0 sup out1 clkp1 sup 0 ser_mux2
xmuxn1 sup 0 out1 clkn1 sup 0 ser_mux2
xwire1 out1 0 cparasitic c=25f

* tap 2
rsrc2 src ck2 50
xbuf2 ck2 in2 sup 0 txclk_buf
xdut2 in2 0 sup 0 0 out2 line 0 clk_delay
xmuxp2 0 sup out2 clkp2 sup 0 ser_mux2
xmuxn2 sup 0 out2 clkn2 sup 0 ser_mux2
xwire2 out2 0 cparasitic c=25f

* tap 3
rsrc3 src ck3 50
xbuf3 ck3 in3 sup 0 txclk_buf
xdut3 in3 sup sup 0 0 out3 line 0 clk_delay
xmuxp3 0 sup out3 clkp3 sup 0 ser_mux2
xmuxn3 sup 0 out3 clkn3 sup 0 ser_mux2
xwire3 out3 0 cparasitic c=25f

* tap 4
rsrc4 src ck4 50
xbuf4 ck4 in4 sup 0 txclk_buf
xdut4 in4 0 0 sup 0 out4 line 0 clk_delay
xmuxp4 0 sup out4 clkp4 sup 0 ser_mux2
xmuxn4 sup 0 out4 clkn4 sup 0 ser_mux2
xwire4 out4 0 cparasitic c=25f

* tap 5
rsrc5 src ck5 50
xbuf5 ck5 in5 sup 0 txclk_buf
xdut5 in5 sup 0 sup 0 out5 line 0 clk_delay
xmuxp5 0 sup out5 clkp5 sup 0 ser_mux2
xmuxn5 sup 0 out5 clkn5 sup 0 ser_mux2
xwire5 out5 0 cparasitic c=25f

* tap 6
rsrc6 src ck6 50
xbuf6 ck6 in6 sup 0 txclk_buf
xdut6 in6 0 sup sup 0 out6 line 0 clk_delay
xmuxp6 0 sup out6 clkp6 sup 0 ser_mux2
xmuxn6 sup 0 out6 clkn6 sup 0 ser_mux2
xwire6 out6 0 cparasitic c=25f

* tap 7
rsrc7 src ck7 50
xbuf7 ck7 in7 sup 0 txclk_buf
xdut7 in7 sup sup sup 0 out7 line 0 clk_delay
xmuxp7 0 sup out7 clkp7 sup 0 ser_mux2
xmuxn7 sup 0 out7 clkn7 sup 0 ser_mux2
xwire7 out7 0 cparasitic c=25f

* tap 8
rsrc8 src ck8 50
xbuf8 ck8 in8 sup 0 txclk_buf
xdut8 in8 0 0 0 sup out8 line8 0 clk_delay
xmuxp8 0 sup out8 clkp8 sup 0 ser_mux2
xmuxn8 sup 0 out8 clkn8 sup 0 ser_mux2
xwire8 out8 0 cparasitic c=25f

* tap 9
rsrc9 src ck9 50
xbuf9 ck9 in9 sup 0 txclk_buf
xdut9 in9 sup 0 0 sup out9 line 0 clk_delay
xmuxp9 0 sup out9 clkp9 sup 0 ser_mux2
xmuxn9 sup 0 out9 clkn9 sup 0 ser_mux2
xwire9 out9 0 cparasitic c=25f

* tap 10
rsrc10 src ck10 50
xbuf10 ck10 in10 sup 0 txclk_buf
xdut10 in10 0 sup 0 sup out10 line 0 clk_delay
xmuxp10 0 sup out10 clkp10 sup 0 ser_mux2
xmuxn10 sup 0 out10 clkn10 sup 0 ser_mux2
xwire10 out10 0 cparasitic c=25f

* tap 11
rsrc11 src ck11 50
xbuf11 ck11 in11 sup 0 txclk_buf
xdut11 in11 sup sup 0 sup out11 line 0 clk_delay
xmuxp11 0 sup out11 clkp11 sup 0 ser_mux2
xmuxn11 sup 0 out11 clkn11 sup 0 ser_mux2
xwire11 out11 0 cparasitic c=25f

* tap 12
rsrc12 src ck12 50
xbuf12 ck12 in12 sup 0 txclk_buf
xdut12 in12 0 0 sup sup out12 line 0 clk_delay
xmuxp12 0 sup out12 clkp12 sup 0 ser_mux2
xmuxn12 sup 0 out12 clkn12 sup 0 ser_mux2
xwire12 out12 0 cparasitic c=25f

* tap 13
rsrc13 src ck13 50
xbuf13 ck13 in13 sup 0 txclk_buf
xdut13 in13 sup 0 sup sup out13 line 0 clk_delay
xmuxp13 0 sup out13 clkp13 sup 0 ser_mux2
xmuxn13 sup 0 out13 clkn13 sup 0 ser_mux2
xwire13 out13 0 cparasitic c=25f

* tap 14
rsrc14 src ck14 50
xbuf14 ck14 in14 sup 0 txclk_buf
xdut14 in14 0 sup sup sup out14 line 0 clk_delay
xmuxp14 0 sup out14 clkp14 sup 0 ser_mux2
xmuxn14 sup 0 out14 clkn14 sup 0 ser_mux2
xwire14 out14 0 cparasitic c=25f

* tap 15
rsrc15 src ck15 50
xbuf15 ck15 in15 sup 0 txclk_buf
xdut15 in15 sup sup sup sup out15 line 0 clk_delay
xmuxp15 0 sup out15 clkp15 sup 0 ser_mux2
xmuxn15 sup 0 out15 clkn15 sup 0 ser_mux2
xwire15 out15 0 cparasitic c=25f

.control
set num_threads=1
tran 5p 5.8n 0 20p

* second rising edge, input pin to output pin, and the high time after it
let dly = vector(16)
let duty = vector(16)
let good = 1
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let tin = -1
  let tout = -1
  let tfall = -1
  meas tran tin when v(in$k)=$&half rise=2 > /dev/null
  meas tran tout when v(out$k)=$&half rise=2 > /dev/null
  meas tran tfall when v(out$k)=$&half fall=2 > /dev/null
  if tin lt 0 or tout lt 0 or tfall lt tout
    let good = 0
  end
  let dly[$k] = (tout - tin) * 1e12
  let duty[$k] = (tfall - tout) / 1n * 100
end

if good = 1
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

* power of the tap 8 line over two whole periods
meas tran itap8 avg i(vtap8) from=3n to=5n > /dev/null
let ptap8 = -itap8 * vsup * 1e6
echo "dly_power_uw = $&ptap8"
.endc
.end
