slicer timing, aperture, decision memory, kickback and power on a ctle output
.include circuits/slicer.sp

.param cm=0.275
.param mg=1 mc=0
.param l0=0.005 l1=-0.005 l2=0 l3=0.005 l4=0 l5=0 l6=0 l7=0 l8=0 l9=0
.param th=0 a1=0.003 b1=0.003 a2=0.0015 b2=0.0045 a3=0.0045 b3=0.0015
.param p1=0 p2=0 p3=0
.csparam vddv={vdd}
.csparam half={vdd/2}

vsup vdd 0 {vdd}
vdut vddut 0 {vdd}

* half-rate clocks from a buffer-like source, mid-rail at 0.5 ns plus whole periods,
* phase b samples on the falling edge of phase a
vcka cka_src 0 pulse(0 {vdd} 0.485n 30p 30p 470p 1n)
vckb ckb_src 0 pulse({vdd} 0 0.485n 30p 30p 470p 1n)
xrcka cka_src cka 0 rppd w=1u l=1.5u
xrckb ckb_src ckb 0 rppd w=1u l=1.5u

* differential input as the sum of two sources on the common mode; the level
* source changes 100 ps after each phase a edge, the step source holds the three
* steps of the aperture search, each after a low decision
vcmp cmp 0 {cm}
vcmn cmn 0 {cm}
vlp lp cmp pwl(0 {mg*l0/2} 0.6n {mg*l0/2} 0.63n {mg*l1/2} 1.6n {mg*l1/2} 1.63n {mg*l2/2}
+ 2.6n {mg*l2/2} 2.63n {mg*l3/2} 3.6n {mg*l3/2} 3.63n {mg*l4/2} 4.6n {mg*l4/2} 4.63n {mg*l5/2}
+ 5.6n {mg*l5/2} 5.63n {mg*l6/2} 6.6n {mg*l6/2} 6.63n {mg*l7/2} 7.6n {mg*l7/2} 7.63n {mg*l8/2}
+ 8.6n {mg*l8/2} 8.63n {mg*l9/2})
vln ln cmn pwl(0 {-mg*l0/2} 0.6n {-mg*l0/2} 0.63n {-mg*l1/2} 1.6n {-mg*l1/2} 1.63n {-mg*l2/2}
+ 2.6n {-mg*l2/2} 2.63n {-mg*l3/2} 3.6n {-mg*l3/2} 3.63n {-mg*l4/2} 4.6n {-mg*l4/2} 4.63n {-mg*l5/2}
+ 5.6n {-mg*l5/2} 5.63n {-mg*l6/2} 6.6n {-mg*l6/2} 6.63n {-mg*l7/2} 7.6n {-mg*l7/2} 7.63n {-mg*l8/2}
+ 8.6n {-mg*l8/2} 8.63n {-mg*l9/2})
vsp sp lp pwl(0 {mc*(th-a1)/2}
+ {1.5e-9+p1} {mc*(th-a1)/2} {1.53e-9+p1} {mc*(th+b1)/2} 2n {mc*(th+b1)/2} 2.03n {mc*(th-a2)/2}
+ {3.5e-9+p2} {mc*(th-a2)/2} {3.53e-9+p2} {mc*(th+b2)/2} 4n {mc*(th+b2)/2} 4.03n {mc*(th-a3)/2}
+ {5.5e-9+p3} {mc*(th-a3)/2} {5.53e-9+p3} {mc*(th+b3)/2} 6n {mc*(th+b3)/2} 6.03n {mc*(th+0.05)/2})
vsn sn ln pwl(0 {-mc*(th-a1)/2}
+ {1.5e-9+p1} {-mc*(th-a1)/2} {1.53e-9+p1} {-mc*(th+b1)/2} 2n {-mc*(th+b1)/2} 2.03n {-mc*(th-a2)/2}
+ {3.5e-9+p2} {-mc*(th-a2)/2} {3.53e-9+p2} {-mc*(th+b2)/2} 4n {-mc*(th+b2)/2} 4.03n {-mc*(th-a3)/2}
+ {5.5e-9+p3} {-mc*(th-a3)/2} {5.53e-9+p3} {-mc*(th+b3)/2} 6n {-mc*(th+b3)/2} 6.03n {-mc*(th+0.05)/2})

* ctle output impedance
xrp sp inp 0 rppd w=0.5u l=2.8u
xrn sn inn 0 rppd w=0.5u l=2.8u
xcp inp 0 cap_cmim w=7.5u l=7.5u
xcn inn 0 cap_cmim w=7.5u l=7.5u

* code zero for the slicer under test; the other five slicers on this output as
* the capacitance of their input pairs
vlow lo 0 0
xdut inp inn cka lo lo lo lo lo lo lo lo q qb vddut 0 slicer
xslicersp inp 0 cparasitic c=50f
xslicersn inn 0 cparasitic c=50f

* the middle input of a thermometer decoder, the heaviest of the three, and wire
xdec lo q lo msb lsb vdd 0 therm_dec
xlq q 0 cparasitic c=3f
xlqb qb 0 cparasitic c=3f
xlmsb msb 0 cparasitic c=6f
xllsb lsb 0 cparasitic c=6f

.control
set num_threads=1
set noaskquit
setplot const

* thresholds at code 0 after a low and after a high decision, both searched in
* each run: edge 1.5 ns decides low, 2.5 ns the first test, 3.5 ns high, 4.5 ns the second
let low_a = -0.008
let high_a = 0.008
let low_b = -0.008
let high_b = 0.008
let step = 0
while step < 8
  let test_a = (low_a + high_a) / 2
  let test_b = (low_b + high_b) / 2
  alterparam l2 = $&test_a
  alterparam l4 = $&test_b
  reset
  tran 5p 5.4n
  meas tran qa find v(q) at=3.35n > /dev/null
  meas tran qb find v(q) at=5.35n > /dev/null
  set verdict_a = $&qa
  set verdict_b = $&qb
  destroy all
  setplot const
  if $verdict_a gt $&half
    let high_a = test_a
  else
    let low_a = test_a
  end
  if $verdict_b gt $&half
    let high_b = test_b
  else
    let low_b = test_b
  end
  let step = step + 1
end
let after_low = (low_a + high_a) / 2
let after_high = (low_b + high_b) / 2
let after_low_mv = 1000 * after_low
let after_high_mv = 1000 * after_high
let hysteresis = after_high_mv - after_low_mv
echo "code 0 threshold_mv $&after_low_mv after a low decision, $&after_high_mv after a high one"
echo "slicer_hysteresis_mv = $&hysteresis"
if abs(after_low_mv) gt 7.9
  echo "threshold search ran into its window"
  quit 1
end

* aperture, a step from th-a to th+b at the pins, bisected in time: the decision
* flips where a share b/(a+b) of the sensitivity lies before the step
alterparam mg = 0
alterparam mc = 1
alterparam th = $&after_low
let early = 0 * vector(3) - 300e-12
let late = 0 * vector(3) + 300e-12
let step = 0
while step < 8
  let middle = (early + late) / 2
  let p_one = middle[0]
  let p_two = middle[1]
  let p_three = middle[2]
  alterparam p1 = $&p_one
  alterparam p2 = $&p_two
  alterparam p3 = $&p_three
  reset
  tran 5p 6.5n
  meas tran q1 find v(q) at=2.35n > /dev/null
  meas tran q2 find v(q) at=4.35n > /dev/null
  meas tran q3 find v(q) at=6.35n > /dev/null
  let level = after_low + 0.02575
  let source_wave = v(sp) - v(sn)
  let pin_wave = v(inp) - v(inn)
  meas tran source_cross when source_wave=$&level rise=1 from=5.99n > /dev/null
  meas tran pin_cross when pin_wave=$&level rise=1 from=5.99n > /dev/null
  meas tran edge1 when v(cka)=$&half rise=2 > /dev/null
  meas tran edge2 when v(cka)=$&half rise=4 > /dev/null
  meas tran edge3 when v(cka)=$&half rise=6 > /dev/null
  set verdict1 = $&q1
  set verdict2 = $&q2
  set verdict3 = $&q3
  set delay_s = $&pin_cross
  set source_s = $&source_cross
  set shift1 = $&edge1
  set shift2 = $&edge2
  set shift3 = $&edge3
  destroy all
  setplot const
  if $verdict1 gt $&half
    let early[0] = middle[0]
  else
    let late[0] = middle[0]
  end
  if $verdict2 gt $&half
    let early[1] = middle[1]
  else
    let late[1] = middle[1]
  end
  if $verdict3 gt $&half
    let early[2] = middle[2]
  else
    let late[2] = middle[2]
  end
  let step = step + 1
end

* source step midpoints to pin crossings: the median step by the measured delay,
* the quartile steps through the level th with the line's time constant delay/ln 2
let delay = $delay_s - $source_s
let edges = vector(3)
let edges[0] = $shift1 - 1.5e-9
let edges[1] = $shift2 - 3.5e-9
let edges[2] = $shift3 - 5.5e-9
let found = (early + late) / 2 + 15e-12 - edges
if delay le 0
  echo "aperture: no step delay from the source to the pins"
  quit 1
end
let tau = delay / ln(2)
let aperture = 1e12 * (found[0] + delay)
let quartile_low = found[2] + tau * ln(4)
let quartile_high = found[1] + tau * ln(4 / 3)
let window = 1e12 * (quartile_high - quartile_low)
let edge_ps = 1e12 * delay
echo "input step delay to the pins $&edge_ps ps"
echo "slicer_aperture_ps = $&aperture"
echo "slicer_window_ps = $&window"
if (abs(middle[0]) gt 290e-12) | (abs(middle[1]) gt 290e-12) | (abs(middle[2]) gt 290e-12)
  echo "aperture search ran into its window"
  quit 1
end

* decision at 1 mV either side, full swing, power and kickback
alterparam mg = 1
alterparam mc = 0
let above = after_low + 0.001
let below = after_high - 0.001
alterparam l0 = 0.005
alterparam l1 = -0.005
alterparam l2 = $&above
alterparam l3 = 0.005
alterparam l4 = $&below
alterparam l5 = 0.1
alterparam l6 = -0.1
alterparam l7 = 0.1
alterparam l8 = -0.1
alterparam l9 = -0.1
reset
tran 2p 9.5n
meas tran qbefore_set find v(q) at=2.45n > /dev/null
meas tran qset find v(q) at=3.4n > /dev/null
meas tran qbefore_clear find v(q) at=4.45n > /dev/null
meas tran qclear find v(q) at=5.4n > /dev/null
meas tran qbig find v(q) at=6.4n > /dev/null
meas tran qsmall find v(q) at=7.4n > /dev/null

let resolved = (qbefore_set lt half) & (qset gt half) & (qbefore_clear gt half) & (qclear lt half)
if resolved
  meas tran edge_set when v(cka)=$&half rise=3 > /dev/null
  meas tran q_set when v(q)=$&half rise=1 from=2.5n > /dev/null
  meas tran edge_clear when v(cka)=$&half rise=5 > /dev/null
  meas tran q_clear when v(q)=$&half fall=1 from=4.5n > /dev/null
  let decision = 1e12 * (q_set - edge_set)
  if 1e12 * (q_clear - edge_clear) gt decision
    let decision = 1e12 * (q_clear - edge_clear)
  end
  echo "slicer_decision_ps = $&decision"
else
  echo "slicer decision at 1 mV not resolved within the cycle"
end

if (qbig gt half) & (qsmall lt half)
  meas tran edge_small when v(cka)=$&half rise=7 > /dev/null
  meas tran q_small when v(q)=$&half fall=1 from=6.5n > /dev/null
  meas tran edge_big when v(cka)=$&half rise=8 > /dev/null
  meas tran q_big when v(q)=$&half rise=1 from=7.5n > /dev/null
  let clk_q = 1e12 * (q_small - edge_small)
  if 1e12 * (q_big - edge_big) gt clk_q
    let clk_q = 1e12 * (q_big - edge_big)
  end
  echo "slicer_clk_q_ps = $&clk_q"
else
  echo "slicer full-swing decisions wrong"
end

meas tran supply avg i(vdut) from=5.5n to=9.5n > /dev/null
let power = -supply * vddv * 1e6
echo "slicer_power_uw = $&power"

* kickback, differential and common mode, at phase b's sampling instant once the
* input has settled
meas tran tb when v(ckb)=$&half rise=9 > /dev/null
let instant = tb + aperture * 1e-12
let kick_diff_wave = v(inp) - v(inn) - v(sp) + v(sn)
let kick_cm_wave = (v(inp) + v(inn) - v(sp) - v(sn)) / 2
meas tran kick_diff find kick_diff_wave at=$&instant > /dev/null
meas tran kick_cm find kick_cm_wave at=$&instant > /dev/null
let kick = 1000 * abs(kick_diff)
let kick_cm = 1000 * abs(kick_cm)
echo "slicer_kickback_mv = $&kick"
echo "slicer_kickback_cm_mv = $&kick_cm"
.endc
.end
