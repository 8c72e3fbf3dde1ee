slicer timing, aperture, decision memory, kickback and power, three slicers of one phase on the ctle
.include circuits/rx_front.sp
.include circuits/vref_gen.sp
.include circuits/slicer.sp
.include circuits/therm_dec.sp

.param mg=1 mc=0 sc=1 level0=0.57 sd=1
.param l0=0.005 l1=-0.005 l2=0 l3=0.005 l4=0 l5=0 l6=0 l7=0 l8=0 l9=0 l10=0 l11=0
.param th=0 p1=0 clocked=1
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0 b7=0
.param o0=1 o1=0 o2=1 o3=1 o4=0 o5=1 o6=0 o7=0
.csparam vddv={vdd}
.csparam half={vdd/2}
* 1 in the lane bench, which reads only the threshold and aperture grid: the code 0
* threshold is then searched after a low decision alone, and the outer code's aperture,
* the memory at the pins, the decision time, the power and the kickback are left out
.csparam lane_only=0

vsup vdd 0 {vdd}
vss vss 0 0
vdut vddut 0 {vdd}

* forwarded clock held with ckp high, so vref is its common mode
vckp ckpsrc 0 {vddtx/2}
rckp ckpsrc ckp 50
xtermp ckp vss rx_term
vckn cknsrc 0 0
rckn cknsrc ckn 50
xtermn ckn vss rx_term
xvref ckp ckn vref vss vref_gen

* half-rate clocks from a buffer-like source, mid-rail at 0.5 ns plus whole periods,
* phase b samples on the falling edge of phase a
vcka cka_src 0 pulse(0 {vdd*clocked} 0.485n 30p 30p 470p 1n)
vckb ckb_src 0 pulse({vdd} 0 0.485n 30p 30p 470p 1n)
xrcka cka_src cka 0 rppd w=1u l=1.5u
xrckb ckb_src ckb 0 rppd w=1u l=1.5u
xwcka cka vss cparasitic c=15f

* data line from a 50 ohm source, the sum of a base level, a level source and a step
* source, each in volts of differential at the slicer pins times sc. The level source
* changes 100 ps after each phase a edge. The step source holds the aperture step
* after a low decision, then a large step that times the line
vbase base 0 {level0}
vlev lev base pwl(0 {mg*l0*sc} 0.6n {mg*l0*sc} 0.63n {mg*l1*sc} 1.6n {mg*l1*sc} 1.63n {mg*l2*sc}
+ 2.6n {mg*l2*sc} 2.63n {mg*l3*sc} 3.6n {mg*l3*sc} 3.63n {mg*l4*sc} 4.6n {mg*l4*sc} 4.63n {mg*l5*sc}
+ 5.6n {mg*l5*sc} 5.63n {mg*l6*sc} 6.6n {mg*l6*sc} 6.63n {mg*l7*sc} 7.6n {mg*l7*sc} 7.63n {mg*l8*sc}
+ 8.6n {mg*l8*sc} 8.63n {mg*l9*sc} 9.6n {mg*l9*sc} 9.63n {mg*l10*sc} 10.6n {mg*l10*sc} 10.63n {mg*l11*sc})
vstep datasrc lev pwl(0 {mc*(th-0.003)*sc} {1.5e-9+p1} {mc*(th-0.003)*sc} {1.53e-9+p1} {mc*(th+0.003)*sc}
+ 2n {mc*(th+0.003)*sc} 2.03n {mc*(th+0.003+sd*0.047)*sc})
rdata datasrc line 50
xfront line vref inp inn pk0 pk1 cal core vdd vss rx_front
vpk pksrc 0 {vdd}
rpk0 pksrc pk0 1k
rpk1 pksrc pk1 1k
vcal calsrc 0 0
rcal calsrc cal 1k

* slicer routing, and the other phase's three slicers as their input capacitance
xwinp inp vss cparasitic c=45f
xwinn inn vss cparasitic c=45f

* code of the slicer under test from the logic, and the phase's other two slicers at
* code 0 and at the outer code on the other side of zero
vd0 s0 0 {b0*vdd}
vd1 s1 0 {b1*vdd}
vd2 s2 0 {b2*vdd}
vd3 s3 0 {b3*vdd}
vd4 s4 0 {b4*vdd}
vd5 s5 0 {b5*vdd}
vd6 s6 0 {b6*vdd}
vd7 s7 0 {b7*vdd}
xr0 s0 c0 0 rppd w=0.5u l=4u
xr1 s1 c1 0 rppd w=0.5u l=4u
xr2 s2 c2 0 rppd w=0.5u l=4u
xr3 s3 c3 0 rppd w=0.5u l=4u
xr4 s4 c4 0 rppd w=0.5u l=4u
xr5 s5 c5 0 rppd w=0.5u l=4u
xr6 s6 c6 0 rppd w=0.5u l=4u
xr7 s7 c7 0 rppd w=0.5u l=4u
vlow lo 0 0
vo0 u0 0 {o0*vdd}
vo1 u1 0 {o1*vdd}
vo2 u2 0 {o2*vdd}
vo3 u3 0 {o3*vdd}
vo4 u4 0 {o4*vdd}
vo5 u5 0 {o5*vdd}
vo6 u6 0 {o6*vdd}
vo7 u7 0 {o7*vdd}

xdut inp inn cka c0 c1 c2 c3 c4 c5 c6 c7 q qb vddut vss slicer
xmiddle inp inn cka lo lo lo lo lo lo lo lo qm qmb vdd vss slicer
xouter inp inn cka u0 u1 u2 u3 u4 u5 u6 u7 qo qob vdd vss slicer

* the thermometer decoder of the phase, and wire
xdec qo q qm msb lsb vdd 0 therm_dec
xlq q 0 cparasitic c=3f
xlqb qb 0 cparasitic c=3f
xlqm qm 0 cparasitic c=3f
xlqo qo 0 cparasitic c=3f
xlmsb msb 0 cparasitic c=6f
xllsb lsb 0 cparasitic c=6f

.control
set num_threads=1
set noaskquit
setplot const

* the line level that puts the ctle outputs at zero differential, and the line
* source's volts per volt of differential at the pins
alterparam mg = 0
reset
op
let level = 2 * v(vref)
set level_s = $&level
destroy all
setplot const
alterparam level0 = $level_s
reset
op
let pin_zero = v(inp) - v(inn)
set pin_zero_s = $&pin_zero
destroy all
setplot const
let probe = $level_s + 0.02
alterparam level0 = $&probe
reset
op
let pin_probe = v(inp) - v(inn)
set pin_probe_s = $&pin_probe
destroy all
setplot const
let gain = ($pin_probe_s - $pin_zero_s) / 0.02
if gain < 0.2
  echo "ctle outputs do not follow the line source"
  quit 1
end
let scale = 1 / gain
let level = $level_s - $pin_zero_s / gain
alterparam level0 = $&level
alterparam sc = $&scale
alterparam mg = 1
reset
echo "line source $&gain volts at the pins per volt"

* thresholds at code 0 after a low and after a high decision, both searched in
* each run: edge 1.5 ns decides low, 2.5 ns the first test, 3.5 ns high, 4.5 ns the second.
* The search runs the last five steps of the +-8 mV window's, from the eighth of it
* that holds each guess, so that each run repeats one of that search's, since the
* second test sees what the ctle keeps of the first one's level. A search that ends at
* an inner edge of its eighth repeats the whole +-8 mV window, and one that ends at the
* window's edge repeats over +-32 mV with two more steps on the same lattice. The
* lane-only form stops each run after the first test, whose waveform up to then is the
* same point for point, and lets only that search repeat or widen, which keeps it on
* the same lattice cell
let both = 1 - lane_only
let stop = 5.4e-9 - 2e-9 * lane_only
let window = 0.008
let steps = 8
let sub = 5
let guess_a = -0.00125
let guess_b = -0.00045
let pass = 0
while pass lt 2
  let low_a = -window
  let high_a = window
  let low_b = -window
  let high_b = window
  let step = 0
  let skip = 0
  if sub gt 0
    let skip = steps - sub
  end
  while step lt skip
    let test_a = (low_a + high_a) / 2
    let test_b = (low_b + high_b) / 2
    if guess_a lt test_a
      let high_a = test_a
    else
      let low_a = test_a
    end
    if guess_b lt test_b
      let high_b = test_b
    else
      let low_b = test_b
    end
    let step = step + 1
  end
  let inner_low_a = low_a gt -window
  let inner_high_a = high_a lt window
  let inner_low_b = low_b gt -window
  let inner_high_b = high_b lt window
  let moved_low_a = 0
  let moved_high_a = 0
  let moved_low_b = 0
  let moved_high_b = 0
  while step lt steps
    let test_a = (low_a + high_a) / 2
    let test_b = (low_b + high_b) / 2
    alterparam l2 = $&test_a
    alterparam l4 = $&test_b
    reset
    tran 10p $&stop
    meas tran qa find v(q) at=3.35n > /dev/null
    set verdict_a = $&qa
    set verdict_b = $&qa
    if both
      meas tran qb find v(q) at=5.35n > /dev/null
      set verdict_b = $&qb
    end
    destroy all
    setplot const
    if $verdict_a gt $&half
      let high_a = test_a
      let moved_high_a = 1
    else
      let low_a = test_a
      let moved_low_a = 1
    end
    if $verdict_b gt $&half
      let high_b = test_b
      let moved_high_b = 1
    else
      let low_b = test_b
      let moved_low_b = 1
    end
    let step = step + 1
  end
  let repeat_b = (inner_low_b & (moved_low_b eq 0)) | (inner_high_b & (moved_high_b eq 0))
  let repeat = (inner_low_a & (moved_low_a eq 0)) | (inner_high_a & (moved_high_a eq 0)) | (both & repeat_b)
  let after_low = (low_a + high_a) / 2
  let after_high = (low_b + high_b) / 2
  let edge = window - 0.0001
  let at_edge = (abs(after_low) gt edge) | (both & (abs(after_high) gt edge))
  let pass = 2
  if repeat
    let sub = 0
    let pass = 1
  end
  if (repeat eq 0) & at_edge
    let sub = 0
    if window lt 0.005
      let window = 0.008
      let steps = 8
      let pass = 1
    else
      if window lt 0.03
        let window = 0.032
        let steps = 10
        let pass = 1
      end
    end
  end
end
let after_low_mv = 1000 * after_low
let after_high_mv = 1000 * after_high
let hysteresis = after_high_mv - after_low_mv
if both
  echo "code 0 threshold_mv $&after_low_mv after a low decision, $&after_high_mv after a high one"
  echo "slicer_hysteresis_mv = $&hysteresis"
  let memory = abs(hysteresis)
  echo "slicer_memory_mv = $&memory"
else
  echo "code 0 threshold_mv $&after_low_mv after a low decision"
end
if at_edge
  echo "threshold search ran into its window"
  quit 1
end

* thresholds at the lane's outer code -45 and on the grid of codes, each read on the
* second edge with the step of the aperture runs held until after it. The threshold
* gates settle for several periods after the operating point, so a threshold read on
* a later edge would not hold for the aperture
alterparam mg = 0
alterparam mc = 1
alterparam p1 = 0.4e-9
let codes = vector(6)
let codes[0] = 0
let codes[1] = -45
let codes[2] = -48
let codes[3] = -96
let codes[4] = 48
let codes[5] = 96
let ncodes = 6
let placed = vector(6)
let placed[0] = after_low
let lsb_estimate = 0.0028

* guesses of the aperture runs' step times at the other codes less code 0's, in their
* first window and in the whole one, from the step times at slow and typical
let step_offsets = vector(6) * 0
let step_offsets[1] = 10e-12
let step_offsets[2] = 10e-12
let step_offsets[3] = 10e-12
let step_offsets[5] = -12e-12
let wide_offsets = vector(6) * 0
let wide_offsets[1] = 20e-12
let wide_offsets[2] = 20e-12
let wide_offsets[3] = 20e-12
let wide_offsets[4] = 3e-12
let wide_offsets[5] = -16e-12

let job = 0
while job lt (2 * ncodes)
  let index = job % ncodes
  let code = codes[index]

  * code bits in offset binary, and the outer companion at -45 above zero or at
  * its complement +44 at or below it
  let unsigned = code
  if code lt 0
    let unsigned = code + 256
  end
  let rest = unsigned
  let bit = rest % 2
  alterparam b0 = $&bit
  let rest = floor(rest / 2)
  let bit = rest % 2
  alterparam b1 = $&bit
  let rest = floor(rest / 2)
  let bit = rest % 2
  alterparam b2 = $&bit
  let rest = floor(rest / 2)
  let bit = rest % 2
  alterparam b3 = $&bit
  let rest = floor(rest / 2)
  let bit = rest % 2
  alterparam b4 = $&bit
  let rest = floor(rest / 2)
  let bit = rest % 2
  alterparam b5 = $&bit
  let rest = floor(rest / 2)
  let bit = rest % 2
  alterparam b6 = $&bit
  let rest = floor(rest / 2)
  let bit = rest % 2
  alterparam b7 = $&bit
  let one = 1
  let zero = 0
  if code le 0
    let one = 0
    let zero = 1
  end
  alterparam o0 = $&one
  alterparam o1 = $&one
  alterparam o2 = $&zero
  alterparam o3 = $&zero
  alterparam o4 = $&one
  alterparam o5 = $&zero
  alterparam o6 = $&one
  alterparam o7 = $&one

  if (job lt ncodes) & (index gt 0)
    * threshold search. The outer code's window holds its threshold at every corner,
    * and the other codes search 8 mV either side of the outer code's step times the
    * code. A search that ends at a window's edge is repeated over wider windows
    alterparam sd = 1
    let estimate = code * lsb_estimate
    let bottom = estimate - 0.008
    let top = estimate + 0.008
    let steps = 5
    let sub = 3
    let wide_sub = 6

    * the outer code is guessed between its thresholds at slow and typical
    if code = -45
      let bottom = -0.15
      let top = -0.075
      let steps = 9
      let sub = 6
      let guess = -0.1314
    end

    * guesses from the codes found before, by the ratios and sums measured at slow and
    * typical, where they held to 1 mV
    if code = -48
      let guess = placed[1] * 1.0685
      let sub = 2
    end
    if code = -96
      let guess = placed[2] * 2.095
      let wide_sub = 5
    end
    if code = 48
      let guess = -placed[2] - 0.0015
      let sub = 2
    end
    if code = 96
      let guess = -placed[3] - 0.0079
      let wide_sub = 4
    end
    let guess = guess + 0.003

    * each window is first narrowed, without simulating, to 2^sub of its cells around
    * the guess, or to its edge cells on the guess's side for a guess outside it. A
    * threshold inside the narrow window is found in the same cell, and a search that
    * ends at an inner edge of it repeats the whole window and searches the wider ones
    * whole
    let trusted = 1
    let pass = 0
    while pass lt 2
      let low_o = bottom
      let high_o = top
      let runs = steps
      let inner_low = 0
      let inner_high = 0
      if (sub gt 0) & (sub lt steps)
        let cell = (top - bottom) / 2^steps
        let count = sub
        if (guess lt bottom) | (guess gt top)
          let count = 1
        end
        let narrow = cell * 2^count
        let start = bottom + cell * (floor((guess - bottom) / cell + 0.5) - 2^(count - 1))
        if start lt bottom
          let start = bottom
        end
        if start gt (top - narrow)
          let start = top - narrow
        end
        if start gt (bottom + cell / 2)
          let low_o = start
          let inner_low = 1
        end
        if (start + narrow) lt (top - cell / 2)
          let high_o = start + narrow
          let inner_high = 1
        end
        let runs = count
      end
      let moved_low = 0
      let moved_high = 0
      let step = 0
      while step lt runs
        let test_o = (low_o + high_o) / 2
        alterparam th = $&test_o
        reset
        tran 10p 2.45n
        meas tran qo find v(q) at=2.35n > /dev/null
        set verdict_o = $&qo
        destroy all
        setplot const
        if $verdict_o gt $&half
          let high_o = test_o
          let moved_high = 1
        else
          let low_o = test_o
          let moved_low = 1
        end
        let step = step + 1
      end
      let repeat = (inner_low & (moved_low eq 0)) | (inner_high & (moved_high eq 0))
      let at_edge = (low_o lt (bottom + 0.0005)) | (high_o gt (top - 0.0005))
      let pass = 2
      if repeat
        let sub = 0
        let trusted = 0
        let at_edge = 0
        let pass = 1
      end
      if at_edge
        if (top - bottom) lt 0.1
          let bottom = estimate - 0.15
          let top = estimate + 0.15
          let steps = 11
          let sub = wide_sub * trusted
          let pass = 1
        else
          let sub = 0
          if (top - bottom) lt 0.5
            let bottom = -0.6
            let top = 0.6
            let steps = 13
            let pass = 1
          end
        end
      end
    end
    let found = (low_o + high_o) / 2 - 0.003
    let placed[index] = found
    if code = -45
      let lsb_estimate = found / -45
    end
    let found_mv = 1000 * found
    echo "code $&code threshold_mv $&found_mv on the second edge"
    let guess_mv = 1000 * (guess - 0.003)
    echo "code $&code threshold guess $&guess_mv mV"
    if at_edge
      echo "threshold search ran into its window"
      quit 1
    end
  end

  if (job ge ncodes) & (both | (code ne -45))
    * aperture, a step from 3 mV below to 3 mV above the threshold, bisected in time:
    * the decision flips where half of the comparator's sensitivity lies before the
    * step's midpoint at the pins. The large step after it goes toward zero from an
    * upper threshold, so that it stays inside the ctle's swing
    let threshold = placed[index]
    alterparam th = $&threshold
    let direction = 1
    if threshold gt 0.1
      let direction = -1
    end
    alterparam sd = $&direction

    * the pins' static levels either side of the large step, read at the operating
    * point, so that the pins are timed at the midpoint of their own step where the
    * ctle compresses toward full scale
    alterparam mc = 0
    alterparam mg = 0
    let side = 0
    while side lt 2
      let target = threshold + 0.003 + side * direction * 0.047
      let shifted = level + target * scale
      alterparam level0 = $&shifted
      reset
      op
      let pins_static = v(inp) - v(inn)
      set pins_static_s = $&pins_static
      destroy all
      setplot const
      if side = 0
        let pins_before = $pins_static_s
      else
        let pins_after = $pins_static_s
      end
      let side = side + 1
    end
    alterparam level0 = $&level
    alterparam mc = 1
    let pins_level = (pins_before + pins_after) / 2

    * windows nested in halves of the -300 to 300 ps window, each repeated over the
    * next wider one from its edge. Code 0 starts in the whole window and the other
    * codes 24 ps either side of code 0's step time. Each search first halves its window
    * toward a guess without simulating, so that its runs are the last ones of the whole
    * window's search, whose last run gives the delay to the pins. The step at 2 ns
    * bounds the late side
    let first = -300e-12
    let last = 300e-12
    let steps = 8
    let edge_margin = 10e-12
    let sub = 3
    let guess = 28e-12
    if code ne 0
      let first = step_zero - 24e-12
      let last = step_zero + 24e-12
      let steps = 4
      let edge_margin = 4e-12
      let sub = 3
      let guess = step_zero + step_offsets[index]
      if code = 48
        let sub = 0
      end
    end
    let trusted = 1
    let pass = 0
    while pass lt 2
      let early = first
      let late = last
      let runs = steps
      let inner_low = 0
      let inner_high = 0
      if (sub gt 0) & (sub lt steps)
        let count = sub
        if (guess lt (first + edge_margin)) | (guess gt (last - edge_margin))
          let count = 1
        end
        let step = 0
        while step lt (steps - count)
          let middle = (early + late) / 2
          if guess gt middle
            let early = middle
          else
            let late = middle
          end
          let step = step + 1
        end
        let inner_low = early gt first
        let inner_high = late lt last
        let runs = count
      end
      let moved_low = 0
      let moved_high = 0
      let step = 0
      while step lt runs
        let middle = (early + late) / 2
        alterparam p1 = $&middle
        reset
        tran 10p 2.45n
        meas tran q1 find v(q) at=2.35n > /dev/null
        let source_level = threshold + 0.003 + direction * 0.0235
        let source_wave = (v(datasrc) - v(base)) * gain
        let pin_wave = v(inp) - v(inn)
        meas tran source_cross when source_wave=$&source_level cross=1 from=1.99n > /dev/null
        meas tran pin_cross when pin_wave=$&pins_level cross=1 from=1.99n > /dev/null
        meas tran edge1 when v(cka)=$&half rise=2 > /dev/null
        set verdict1 = $&q1
        set pin_s = $&pin_cross
        set source_s = $&source_cross
        set edge_s = $&edge1
        destroy all
        setplot const
        if $verdict1 gt $&half
          let early = middle
          let moved_low = 1
        else
          let late = middle
          let moved_high = 1
        end
        let step = step + 1
      end
      let repeat = (inner_low & (moved_low eq 0)) | (inner_high & (moved_high eq 0))
      let too_early = middle lt (first + edge_margin)
      let at_edge = too_early | (middle gt (last - edge_margin))
      let pass = 2
      if repeat
        let sub = 0
        let trusted = 0
        let at_edge = 0
        let pass = 1
      end
      if at_edge
        if (last - first) lt 200e-12
          let first = -300e-12
          let last = 300e-12
          let steps = 8
          let edge_margin = 10e-12
          let sub = 3 * trusted
          let guess = step_zero + wide_offsets[index]
          let pass = 1
        else
          let sub = 0
          if too_early & (first gt -500e-12)
            let first = -900e-12
            let steps = 9
            let pass = 1
          end
        end
      end
    end
    let step_ps = 1e12 * (early + late) / 2
    let guess_ps = 1e12 * guess
    echo "code $&code source step at $&step_ps ps, guess $&guess_ps ps"

    * source step midpoint to the pins by the delay of the large step
    let delay = $pin_s - $source_s
    if delay le 0
      echo "aperture: no step delay from the source to the pins"
      quit 1
    end
    if at_edge
      echo "aperture search ran into its window"
      quit 1
    end
    let found = 1e12 * ((early + late) / 2 + 15e-12 + delay - ($edge_s - 1.5e-9))
    let edge_ps = 1e12 * delay
    echo "code $&code input step delay to the pins $&edge_ps ps"
    if code = 0
      let step_zero = (early + late) / 2
      let aperture = found
      echo "slicer_aperture_ps = $&aperture"
      echo "slicer_aperture_0_ps = $&aperture"
    end
    if code = -45
      echo "slicer_aperture_outer_ps = $&found"
    end
    if code = -96
      echo "slicer_aperture_m96_ps = $&found"
    end
    if code = -48
      echo "slicer_aperture_m48_ps = $&found"
    end
    if code = 48
      echo "slicer_aperture_p48_ps = $&found"
    end
    if code = 96
      echo "slicer_aperture_p96_ps = $&found"
    end
  end
  let job = job + 1
end

* the lane-only form ends with the grid
if lane_only
  quit 0
end
alterparam sd = 1
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
alterparam b3 = 0
alterparam b4 = 0
alterparam b5 = 0
alterparam b6 = 0
alterparam b7 = 0
alterparam o0 = 0
alterparam o1 = 0
alterparam o2 = 1
alterparam o3 = 1
alterparam o4 = 0
alterparam o5 = 1
alterparam o6 = 0
alterparam o7 = 0

* the memory sequence once more at the two thresholds found, with the clock stopped, to
* read at the sampling instants how much of the previous level the line has not yet
* settled at the pins. slicer_memory_mv keeps that residue, so the memory without it is
* printed beside it
alterparam mg = 1
alterparam mc = 0
alterparam clocked = 0
alterparam l0 = 0.005
alterparam l1 = -0.005
alterparam l2 = $&after_low
alterparam l3 = 0.005
alterparam l4 = $&after_high
reset
tran 5p 5.4n
let residue = v(inp) - v(inn) - (v(datasrc) - v(base)) * gain
let at_low = 2.5e-9 + aperture * 1e-12
let at_high = 4.5e-9 + aperture * 1e-12
meas tran residue_low find residue at=$&at_low > /dev/null
meas tran residue_high find residue at=$&at_high > /dev/null
let settled = abs(residue_low) lt 0.005 & abs(residue_high) lt 0.005
let pins_memory = abs(hysteresis + 1000 * (residue_high - residue_low))
set settled_s = $&settled
set pins_value = $&pins_memory
destroy all
setplot const
alterparam clocked = 1
if $settled_s = 0
  echo "memory at the pins: residue not read"
  quit 1
end
echo "slicer_memory_pins_mv = $pins_value"

* decision at 1 mV either side, each held for a second cycle so that no later input
* step reaches the comparator while it resolves; a step that arrives while it is
* still resolving can reverse it. Then full swing, power, and the kickback against
* the same run with the clock stopped
alterparam mg = 1
alterparam mc = 0
let above = after_low + 0.001
let below = after_high - 0.001

* the 5 mV levels before the tests move with a code 0 threshold found outside them,
* so that a broken ladder still gets a low decision before the first test
let shift = 0
if abs(after_low) gt 0.004
  let shift = after_low
end
let first_high = shift + 0.005
let first_low = shift - 0.005
alterparam l0 = $&first_high
alterparam l1 = $&first_low
alterparam l2 = $&above
alterparam l3 = $&above
alterparam l4 = $&below
alterparam l5 = $&below
alterparam l6 = -0.1
alterparam l7 = 0.1
alterparam l8 = -0.1
alterparam l9 = 0.1
alterparam l10 = -0.1
alterparam l11 = -0.1
alterparam clocked = 0
reset
tran 10p 12.3n
meas tran tb_still when v(ckb)=$&half rise=12 > /dev/null
let instant = tb_still + aperture * 1e-12
let still_diff_wave = v(inp) - v(inn)
let still_cm_wave = (v(inp) + v(inn)) / 2
meas tran still_diff find still_diff_wave at=$&instant > /dev/null
meas tran still_cm find still_cm_wave at=$&instant > /dev/null
set still_diff_s = $&still_diff
set still_cm_s = $&still_cm
destroy all
setplot const
alterparam clocked = 1
reset
tran 4p 12.3n
meas tran qbefore_set find v(q) at=2.45n > /dev/null
meas tran qset find v(q) at=3.4n > /dev/null
meas tran qclear find v(q) at=5.4n > /dev/null
meas tran qbig find v(q) at=8.4n > /dev/null
meas tran qsmall find v(q) at=9.4n > /dev/null

* the decision counts once the comparator hands it to the output latch, which
* must be done a set-up time before the comparator resets at the falling edge
let resolved = (qbefore_set lt half) & (qset gt half) & (qclear lt half)
if resolved
  meas tran edge_set when v(cka)=$&half rise=3 > /dev/null
  meas tran latch_set when v(xdut.set)=$&half rise=1 from=2.5n > /dev/null
  meas tran q_set when v(q)=$&half rise=1 from=2.5n > /dev/null
  meas tran edge_clear when v(cka)=$&half rise=5 > /dev/null
  meas tran latch_clear when v(xdut.reset)=$&half rise=1 from=4.5n > /dev/null
  meas tran q_clear when v(q)=$&half fall=1 from=4.5n > /dev/null
  let decision = 1e12 * (latch_set - edge_set)
  if 1e12 * (latch_clear - edge_clear) gt decision
    let decision = 1e12 * (latch_clear - edge_clear)
  end
  let output_set = 1e12 * (q_set - edge_set)
  let output_clear = 1e12 * (q_clear - edge_clear)
  echo "q at 1 mV $&output_set ps rising, $&output_clear ps falling"
  let sample_set = edge_set + aperture * 1e-12
  let sample_clear = edge_clear + aperture * 1e-12
  let pins_wave = v(inp) - v(inn)
  meas tran pins_set find pins_wave at=$&sample_set > /dev/null
  meas tran pins_clear find pins_wave at=$&sample_clear > /dev/null
  let over_set = 1000 * (pins_set - after_low)
  let over_clear = 1000 * (after_high - pins_clear)
  echo "input at the pins $&over_set mV above and $&over_clear mV below the thresholds"
  echo "slicer_decision_ps = $&decision"
  echo "slicer_decision_resolved = 1"
else
  * the comparator resets at the falling edge, so a 1 mV decision that has not reached
  * the output latch by then takes at least the high time, which is printed in its place
  meas tran edge_set when v(cka)=$&half rise=3 > /dev/null
  meas tran edge_fall when v(cka)=$&half fall=1 from=$&edge_set > /dev/null
  meas tran edge_clear when v(cka)=$&half rise=5 > /dev/null
  let decision = 1e12 * (edge_fall - edge_set)
  let sample_set = edge_set + aperture * 1e-12
  let sample_clear = edge_clear + aperture * 1e-12
  let pins_wave = v(inp) - v(inn)
  meas tran pins_set find pins_wave at=$&sample_set > /dev/null
  meas tran pins_clear find pins_wave at=$&sample_clear > /dev/null
  let over_set = 1000 * (pins_set - after_low)
  let over_clear = 1000 * (after_high - pins_clear)
  echo "input at the pins $&over_set mV above and $&over_clear mV below the thresholds"
  echo "q $&qbefore_set V before, $&qset V after the high test and $&qclear V after the low one"
  echo "slicer decision at 1 mV not resolved within the high time"
  echo "slicer_decision_ps = $&decision"
  echo "slicer_decision_resolved = 0"
end

if (qbig gt half) & (qsmall lt half)
  meas tran edge_big when v(cka)=$&half rise=8 > /dev/null
  meas tran q_big when v(q)=$&half rise=1 from=7.5n > /dev/null
  meas tran edge_small when v(cka)=$&half rise=9 > /dev/null
  meas tran q_small when v(q)=$&half fall=1 from=8.5n > /dev/null
  let clk_q = 1e12 * (q_small - edge_small)
  if 1e12 * (q_big - edge_big) gt clk_q
    let clk_q = 1e12 * (q_big - edge_big)
  end
  echo "slicer_clk_q_ps = $&clk_q"
else
  echo "slicer full-swing decisions wrong"
end

meas tran supply avg i(vdut) from=7.5n to=11.5n > /dev/null
let power = -supply * vddv * 1e6
echo "slicer_power_uw = $&power"

* kickback of the three slicers, differential and common mode, at phase b's sampling
* instant once the input has settled, against the run with the clock stopped
meas tran tb when v(ckb)=$&half rise=12 > /dev/null
let instant = tb + aperture * 1e-12
let kick_diff_wave = v(inp) - v(inn)
let kick_cm_wave = (v(inp) + v(inn)) / 2
meas tran kick_diff find kick_diff_wave at=$&instant > /dev/null
meas tran kick_cm find kick_cm_wave at=$&instant > /dev/null
let kick = 1000 * abs(kick_diff - $still_diff_s)
let kick_cm = 1000 * abs(kick_cm - $still_cm_s)
echo "slicer_kickback_mv = $&kick"
echo "slicer_kickback_cm_mv = $&kick_cm"
.endc
.end
