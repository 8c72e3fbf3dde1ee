slicer timing, aperture, decision memory, kickback and power on a ctle output
.include circuits/slicer.sp

.param cm=0.275
.param mg=1 mc=0
.param l0=0.005 l1=-0.005 l2=0 l3=0.005 l4=0 l5=0 l6=0 l7=0 l8=0 l9=0 l10=0 l11=0
.param th=0 p1=0 clocked=1
.csparam vddv={vdd}
.csparam half={vdd/2}

vsup vdd 0 {vdd}
vdut vddut 0 {vdd}

* half-rate clocks from a buffer-like source, mid-rail at 0.5 ns plus whole periods,
* phase b samples on the falling edge of phase a
vcka cka_src 0 pulse(0 {vdd*clocked} 0.485n 30p 30p 470p 1n)
vckb ckb_src 0 pulse({vdd} 0 0.485n 30p 30p 470p 1n)
xrcka cka_src cka 0 rppd w=1u l=1.5u
xrckb ckb_src ckb 0 rppd w=1u l=1.5u

* differential input as the sum of two sources on the common mode. The level source
* changes 100 ps after each phase a edge. The step source holds the aperture step
* after a low decision, then a large step that times the line
vcmp cmp 0 {cm}
vcmn cmn 0 {cm}
vlp lp cmp pwl(0 {mg*l0/2} 0.6n {mg*l0/2} 0.63n {mg*l1/2} 1.6n {mg*l1/2} 1.63n {mg*l2/2}
+ 2.6n {mg*l2/2} 2.63n {mg*l3/2} 3.6n {mg*l3/2} 3.63n {mg*l4/2} 4.6n {mg*l4/2} 4.63n {mg*l5/2}
+ 5.6n {mg*l5/2} 5.63n {mg*l6/2} 6.6n {mg*l6/2} 6.63n {mg*l7/2} 7.6n {mg*l7/2} 7.63n {mg*l8/2}
+ 8.6n {mg*l8/2} 8.63n {mg*l9/2} 9.6n {mg*l9/2} 9.63n {mg*l10/2} 10.6n {mg*l10/2} 10.63n {mg*l11/2})
vln ln cmn pwl(0 {-mg*l0/2} 0.6n {-mg*l0/2} 0.63n {-mg*l1/2} 1.6n {-mg*l1/2} 1.63n {-mg*l2/2}
+ 2.6n {-mg*l2/2} 2.63n {-mg*l3/2} 3.6n {-mg*l3/2} 3.63n {-mg*l4/2} 4.6n {-mg*l4/2} 4.63n {-mg*l5/2}
+ 5.6n {-mg*l5/2} 5.63n {-mg*l6/2} 6.6n {-mg*l6/2} 6.63n {-mg*l7/2} 7.6n {-mg*l7/2} 7.63n {-mg*l8/2}
+ 8.6n {-mg*l8/2} 8.63n {-mg*l9/2} 9.6n {-mg*l9/2} 9.63n {-mg*l10/2} 10.6n {-mg*l10/2} 10.63n {-mg*l11/2})
vsp sp lp pwl(0 {mc*(th-0.003)/2} {1.5e-9+p1} {mc*(th-0.003)/2} {1.53e-9+p1} {mc*(th+0.003)/2}
+ 2n {mc*(th+0.003)/2} 2.03n {mc*(th+0.05)/2})
vsn sn ln pwl(0 {-mc*(th-0.003)/2} {1.5e-9+p1} {-mc*(th-0.003)/2} {1.53e-9+p1} {-mc*(th+0.003)/2}
+ 2n {-mc*(th+0.003)/2} 2.03n {-mc*(th+0.05)/2})

* ctle output impedance
xrp sp inp 0 rppd w=0.5u l=2.8u
xrn sn inn 0 rppd w=0.5u l=2.8u
xcp inp 0 cap_cmim w=7.5u l=7.5u
xcn inn 0 cap_cmim w=7.5u l=7.5u

* code zero for the slicer under test, or the lane's outer code -45 while outer is set,
* with the other five slicers on this output as the capacitance of their input pairs
.param outer=0
vlow lo 0 0
vouter hi 0 {outer*vdd}
xdut inp inn cka hi hi lo lo hi lo hi hi q qb vddut 0 slicer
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
* each run: edge 1.5 ns decides low, 2.5 ns the first test, 3.5 ns high, 4.5 ns the second.
* The +-1 mV window runs the last five steps of the +-8 mV one, so thresholds inside it
* are found with the same pairs of tests. A search that ends at its window's edge is
* repeated over +-8 mV, then over +-32 mV with two more steps on the same lattice
let window = 0.001
let steps = 5
let pass = 0
while pass lt 2
  let low_a = -window
  let high_a = window
  let low_b = -window
  let high_b = window
  let step = 0
  while step lt steps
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
  let edge = window - 0.0001
  let pass = 2
  if (abs(after_low) gt edge) | (abs(after_high) gt edge)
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
echo "code 0 threshold_mv $&after_low_mv after a low decision, $&after_high_mv after a high one"
echo "slicer_hysteresis_mv = $&hysteresis"
let memory = abs(hysteresis)
echo "slicer_memory_mv = $&memory"
if (abs(after_low) gt edge) | (abs(after_high) gt edge)
  echo "threshold search ran into its window"
  quit 1
end

* threshold at the outer code, read on the second edge with the step of the aperture
* runs held until after it. The threshold gates settle for several periods after the
* operating point, so a threshold read on a later edge would not hold for the aperture
alterparam mg = 0
alterparam mc = 1
alterparam outer = 1
alterparam p1 = 0.4e-9

* the first window holds the outer threshold at every corner and lies on the lattice
* of the -300 to 0 mV window, so a threshold inside it is found at the same level.
* A search that ends at a window's edge is repeated over the next wider window
let bottom = -0.15
let top = -0.075
let steps = 9
let pass = 0
while pass lt 2
  let low_o = bottom
  let high_o = top
  let step = 0
  while step lt steps
    let test_o = (low_o + high_o) / 2
    alterparam th = $&test_o
    reset
    tran 5p 2.45n
    meas tran qo find v(q) at=2.35n > /dev/null
    set verdict_o = $&qo
    destroy all
    setplot const
    if $verdict_o gt $&half
      let high_o = test_o
    else
      let low_o = test_o
    end
    let step = step + 1
  end
  let at_edge = (low_o lt (bottom + 0.001)) | (high_o gt (top - 0.001))
  let pass = 2
  if at_edge
    if (top - bottom) lt 0.1
      let bottom = -0.3
      let top = 0
      let steps = 11
      let pass = 1
    else
      if (top - bottom) lt 0.5
        let bottom = -0.6
        let top = 0.6
        let steps = 13
        let pass = 1
      end
    end
  end
end
let outer_threshold = (low_o + high_o) / 2 - 0.003
let outer_mv = 1000 * outer_threshold
echo "code -45 threshold_mv $&outer_mv on the second edge"
if at_edge
  echo "outer threshold search ran into its window"
  quit 1
end

* aperture at code 0 and at the outer code, a step from 3 mV below to 3 mV above the
* threshold, bisected in time: the decision flips where half of the comparator's
* sensitivity lies before the step's midpoint at the pins
alterparam mg = 0
alterparam mc = 1
let case = 0
while case lt 2
  let threshold = after_low
  if case = 1
    let threshold = outer_threshold
  end
  alterparam outer = $&case
  alterparam th = $&threshold

  * windows nested in halves of the -300 to 300 ps window, the first holding the
  * aperture at every corner, each repeated over the next wider one from its edge.
  * The step at 2 ns bounds the late side
  let first = -150e-12
  let last = 0
  let steps = 6
  let pass = 0
  while pass lt 2
    let early = first
    let late = last
    let step = 0
    while step lt steps
      let middle = (early + late) / 2
      alterparam p1 = $&middle
      reset
      tran 5p 2.45n
      meas tran q1 find v(q) at=2.35n > /dev/null
      let level = threshold + 0.0265
      let source_wave = v(sp) - v(sn)
      let pin_wave = v(inp) - v(inn)
      meas tran source_cross when source_wave=$&level rise=1 from=1.99n > /dev/null
      meas tran pin_cross when pin_wave=$&level rise=1 from=1.99n > /dev/null
      meas tran edge1 when v(cka)=$&half rise=2 > /dev/null
      set verdict1 = $&q1
      set pin_s = $&pin_cross
      set source_s = $&source_cross
      set edge_s = $&edge1
      destroy all
      setplot const
      if $verdict1 gt $&half
        let early = middle
      else
        let late = middle
      end
      let step = step + 1
    end
    let too_early = middle lt (first + 10e-12)
    let at_edge = too_early | (middle gt (last - 10e-12))
    let pass = 2
    if at_edge
      if (last - first) lt 200e-12
        let first = -300e-12
        let last = 300e-12
        let steps = 8
        let pass = 1
      else
        if too_early & (first gt -500e-12)
          let first = -900e-12
          let steps = 9
          let pass = 1
        end
      end
    end
  end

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
  echo "input step delay to the pins $&edge_ps ps"
  if case = 0
    let aperture = found
    echo "slicer_aperture_ps = $&aperture"
  else
    echo "slicer_aperture_outer_ps = $&found"
  end
  let case = case + 1
end
alterparam outer = 0

* the memory sequence once more at the two thresholds found, with the clock stopped, to
* read at the sampling instants how much of the previous level the source has not yet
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
let residue = v(inp) - v(inn) - v(sp) + v(sn)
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
* still resolving can reverse it. Then full swing and power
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
  echo "slicer_decision_ps = $&decision"
else
  echo "slicer decision at 1 mV not resolved within the cycle"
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

* kickback, differential and common mode, at phase b's sampling instant once the
* input has settled; the three slicers of a phase kick together, so the slicer under
* test counts three times
meas tran tb when v(ckb)=$&half rise=12 > /dev/null
let instant = tb + aperture * 1e-12
let kick_diff_wave = v(inp) - v(inn) - v(sp) + v(sn)
let kick_cm_wave = (v(inp) + v(inn) - v(sp) - v(sn)) / 2
meas tran kick_diff find kick_diff_wave at=$&instant > /dev/null
meas tran kick_cm find kick_cm_wave at=$&instant > /dev/null
let kick = 3000 * abs(kick_diff)
let kick_cm = 3000 * abs(kick_cm)
echo "slicer_kickback_mv = $&kick"
echo "slicer_kickback_cm_mv = $&kick_cm"
.endc
.end
