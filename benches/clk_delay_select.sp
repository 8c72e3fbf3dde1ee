clk_delay select bench, three select changes at 20 instants of the clock period
.include circuits/txclk_buf.sp
.include circuits/ser_mux2.sp
.include circuits/clk_delay.sp

.csparam half={vddtx/2}
.csparam first=6n
.csparam cycle=5.05n
.csparam count=20

vtx sup 0 dc {vddtx}
vline line 0 dc {vddtx}

* one clock, buffered once for each line
vck src 0 pulse(0 {vddtx} 3n 40p 40p 460p 1n)
rsrc src ck 50

* each select moves from its first to its second code at 6 ns and then every
* 5.05 ns, so the 20 changes step through the period by 50 ps, and returns half a
* cycle later
.param up={vddtx}
vrise rise 0 pulse(0 {up} 6n 50p 50p {2.525n-50p} 5.05n)
vfall fall 0 pulse({up} 0 6n 50p 50p {2.525n-50p} 5.05n)

* tap 11 to tap 12, a fine carry and a step of the lowest tree level
rstep0 fall step0 200
rstep1 fall step1 200
rstep2 rise step2 200
rstep3 sup step3 200
xbufstep ck instep sup 0 txclk_buf
xstep instep step0 step1 step2 step3 0 0 outstep line 0 clk_delay
xmuxpstep 0 sup outstep clkpstep sup 0 ser_mux2
xmuxnstep sup 0 outstep clknstep sup 0 ser_mux2
xwirestep outstep 0 cparasitic c=25f

* tap 31 to tap 32, the largest binary carry
rcarry0 fall carry0 200
rcarry1 fall carry1 200
rcarry2 fall carry2 200
rcarry3 fall carry3 200
rcarry4 fall carry4 200
rcarry5 rise carry5 200
xbufcarry ck incarry sup 0 txclk_buf
xcarry incarry carry0 carry1 carry2 carry3 carry4 carry5 outcarry line 0 clk_delay
xmuxpcarry 0 sup outcarry clkpcarry sup 0 ser_mux2
xmuxncarry sup 0 outcarry clkncarry sup 0 ser_mux2
xwirecarry outcarry 0 cparasitic c=25f

* tap 63 to tap 0, last to first
rwrap wrapsel fall 200
xbufwrap ck inwrap sup 0 txclk_buf
xwrap inwrap wrapsel wrapsel wrapsel wrapsel wrapsel wrapsel outwrap line 0 clk_delay
xmuxpwrap 0 sup outwrap clkpwrap sup 0 ser_mux2
xmuxnwrap sup 0 outwrap clknwrap sup 0 ser_mux2
xwirewrap outwrap 0 cparasitic c=25f

.control
set num_threads=1
* the select flops hold either state at the operating point, so the run starts from zero
tran 5p 109n 0 20p uic

* every output pulse from the first change to the last window's end, a pulse
* counted with the change before it (forward) or with the return (back)
let tend = first + count * cycle - 0.3n
let pulses = 0
let good = 1
let forward = vector(3)
let back = vector(3)
let case = 0
foreach out v(outstep) v(outcarry) v(outwrap)
  let narrow = 1
  let narrowback = 1
  let linepulses = 0
  let tedge = -1
  let tfrom = first - 0.3n
  meas tran tedge when $out=$&half cross=1 td=$&tfrom > /dev/null
  if tedge lt tfrom
    let good = 0
  end
  while tedge gt 0 and tedge lt tend
    let tnext = -1
    let tafter = tedge + 5p
    meas tran tnext when $out=$&half cross=1 td=$&tafter > /dev/null
    if tnext le tedge
      let good = 0
      break
    end
    let width = tnext - tedge
    let phase = tedge - first + 0.3n
    while phase ge cycle
      let phase = phase - cycle
    end
    if phase lt cycle / 2
      if width lt narrow
        let narrow = width
      end
    else
      if width lt narrowback
        let narrowback = width
      end
    end
    let linepulses = linepulses + 1
    let tedge = tnext
  end

  * two pulses a period, fewer where the wrap swallows a period, none on a stopped line
  if linepulses lt 1.5 * count * cycle / 1n or linepulses gt 2 * count * cycle / 1n + 4
    let good = 0
  end
  let pulses = pulses + linepulses
  let forward[case] = narrow * 1e12
  let back[case] = narrowback * 1e12
  let case = case + 1
end

echo "dly_select_pulses = $&pulses"

if good = 1
  let stepwidth = forward[0]
  let carrywidth = forward[1]
  let wrapwidth = forward[2]
  let narrowest = vecmin(forward)
  let backwidth = vecmin(back)
  echo "dly_min_pulse_step_ps = $&stepwidth"
  echo "dly_min_pulse_carry_ps = $&carrywidth"
  echo "dly_min_pulse_wrap_ps = $&wrapwidth"
  echo "dly_min_pulse_ps = $&narrowest"
  echo "dly_min_pulse_back_ps = $&backwidth"
else
  echo "clk_delay_select: an output edge is missing, no pulse figures"
end
.endc
.end
