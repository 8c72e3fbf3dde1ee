slicer timing, kickback and power with six slicers on one ctle output
.include circuits/slicer.sp

.param cm=0.275
.param l0=-0.005 l1=0.001 l2=0.005 l3=-0.001 l4=0.1 l5=-0.1 swing=0.1 l6=0.005
.csparam vddv={vdd}
.csparam half={vdd/2}
.csparam cmv={cm}

vsup vdd 0 {vdd}
vdut vddut 0 {vdd}

* half-rate clocks from a buffer-like source, phase b samples on the falling edge of phase a
vcka cka_src 0 pulse(0 {vdd} 0.485n 30p 30p 470p 1n)
vckb ckb_src 0 pulse({vdd} 0 0.485n 30p 30p 470p 1n)
xrcka cka_src cka 0 rppd w=1u l=1.5u
xrckb ckb_src ckb 0 rppd w=1u l=1.5u

* differential data, changed 100 ps after each phase a edge
vp sp 0 pwl(0 {cm+l0/2} 0.6n {cm+l0/2} 0.63n {cm+l1/2} 1.6n {cm+l1/2} 1.63n {cm+l2/2} 2.6n {cm+l2/2}
+ 2.63n {cm+l3/2} 3.6n {cm+l3/2} 3.63n {cm+l4/2} 4.6n {cm+l4/2} 4.63n {cm+l5/2} 5.6n {cm+l5/2}
+ 5.63n {cm+swing/2} 6.6n {cm+swing/2} 6.63n {cm-swing/2} 7.6n {cm-swing/2} 7.63n {cm+swing/2} 8.6n {cm+swing/2}
+ 8.63n {cm-swing/2} 9.6n {cm-swing/2} 9.63n {cm+swing/2} 10.6n {cm+swing/2} 10.63n {cm-swing/2} 11.6n {cm-swing/2}
+ 11.63n {cm+swing/2} 12.6n {cm+swing/2} 12.63n {cm+l6/2})
vn sn 0 pwl(0 {cm-l0/2} 0.6n {cm-l0/2} 0.63n {cm-l1/2} 1.6n {cm-l1/2} 1.63n {cm-l2/2} 2.6n {cm-l2/2}
+ 2.63n {cm-l3/2} 3.6n {cm-l3/2} 3.63n {cm-l4/2} 4.6n {cm-l4/2} 4.63n {cm-l5/2} 5.6n {cm-l5/2}
+ 5.63n {cm-swing/2} 6.6n {cm-swing/2} 6.63n {cm+swing/2} 7.6n {cm+swing/2} 7.63n {cm-swing/2} 8.6n {cm-swing/2}
+ 8.63n {cm+swing/2} 9.6n {cm+swing/2} 9.63n {cm-swing/2} 10.6n {cm-swing/2} 10.63n {cm+swing/2} 11.6n {cm+swing/2}
+ 11.63n {cm-swing/2} 12.6n {cm-swing/2} 12.63n {cm-l6/2})

* ctle output impedance
xrp sp inp 0 rppd w=0.5u l=2.8u
xrn sn inn 0 rppd w=0.5u l=2.8u
xcp inp 0 cap_cmim w=7.5u l=7.5u
xcn inn 0 cap_cmim w=7.5u l=7.5u

* codes, zero for the slicer under test and two outer thresholds per phase
vlow lo 0 0
vhigh hi 0 {vdd}

xdut inp inn cka lo lo lo lo lo lo lo lo q qb vddut 0 slicer
xa1 inp inn cka hi hi hi lo lo lo lo lo qa1 qba1 vdd 0 slicer
xa2 inp inn cka lo lo lo hi hi hi hi hi qa2 qba2 vdd 0 slicer
xb0 inp inn ckb lo lo lo lo lo lo lo lo qb0 qbb0 vdd 0 slicer
xb1 inp inn ckb hi hi hi lo lo lo lo lo qb1 qbb1 vdd 0 slicer
xb2 inp inn ckb lo lo lo hi hi hi hi hi qb2 qbb2 vdd 0 slicer

* demultiplexer inputs
xlq q 0 cparasitic c=4f
xlqb qb 0 cparasitic c=4f
xla1 qa1 0 cparasitic c=4f
xla2 qa2 0 cparasitic c=4f
xlb0 qb0 0 cparasitic c=4f
xlb1 qb1 0 cparasitic c=4f
xlb2 qb2 0 cparasitic c=4f

.control
set num_threads=1
setplot const

* threshold at code 0 on the edge at 1.5 ns, once after a low and once after a high decision
let found = vector(2)
let prior = 0
while prior < 2
  let before = 0.005 * (2 * prior - 1)
  alterparam l0 = $&before
  let low = -0.008
  let high = 0.008
  let step = 0
  while step < 8
    let middle = (low + high) / 2
    alterparam l1 = $&middle
    reset
    tran 5p 2.2n
    meas tran qend find v(q) at=2.2n
    set verdict = $&qend
    destroy all
    setplot const
    if $verdict > $&half
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let found[prior] = (low + high) / 2
  let prior = prior + 1
end
let after_low = found[0] * 1000
let after_high = found[1] * 1000
let hysteresis = after_high - after_low
echo "code 0 threshold_mv $&after_low after a low decision, $&after_high after a high one"
echo "slicer_hysteresis_mv = $&hysteresis"

* decision at 1 mV either side, then full swing and toggling data
let above = found[0] + 0.001
let below = found[1] - 0.001
alterparam l0 = -0.005
alterparam l1 = $&above
alterparam l3 = $&below
reset
tran 2p 16.2n 0 10p
meas tran qset find v(q) at=2.45n
meas tran qclear find v(q) at=4.45n
meas tran qbig find v(q) at=5.45n
meas tran qsmall find v(q) at=6.45n

if qset > half
  if qclear < half
    meas tran edge_set when v(cka)=$&half rise=2
    meas tran q_set when v(q)=$&half rise=1 from=1.5n
    meas tran edge_clear when v(cka)=$&half rise=4
    meas tran q_clear when v(qb)=$&half rise=1 from=3.5n
    let decision = 1e12 * (q_set - edge_set)
    if 1e12 * (q_clear - edge_clear) > decision
      let decision = 1e12 * (q_clear - edge_clear)
    end
    echo "slicer_decision_ps = $&decision"
  else
    echo "slicer decision at 1 mV below the threshold not resolved within the cycle"
  end
else
  echo "slicer decision at 1 mV above the threshold not resolved within the cycle"
end

* the rising case counts only when q was low before it
if qbig > half
  if qsmall < half
    meas tran edge_small when v(cka)=$&half rise=6
    meas tran q_small when v(qb)=$&half rise=1 from=5.5n
    let clk_q = 1e12 * (q_small - edge_small)
    if qclear < half
      meas tran edge_big when v(cka)=$&half rise=5
      meas tran q_big when v(q)=$&half rise=1 from=4.5n
      if 1e12 * (q_big - edge_big) > clk_q
        let clk_q = 1e12 * (q_big - edge_big)
      end
    end
    echo "slicer_clk_q_ps = $&clk_q"
  end
end

meas tran supply avg i(vdut) from=5.5n to=12.5n
let power = -supply * vddv * 1e6
echo "slicer_power_uw = $&power"

* kickback, differential and common mode, at the phase b edges once the input has settled
let kick = 0
let kick_cm = 0
let vd = v(inp) - v(inn) - (v(sp) - v(sn))
let vc = (v(inp) + v(inn) - v(sp) - v(sn)) / 2
let edge = 15
while edge <= 16
  meas tran tb when v(ckb)=$&half rise=$&edge
  meas tran kd find vd at=$&tb
  meas tran kc find vc at=$&tb
  if abs(kd) > kick
    let kick = abs(kd)
  end
  if abs(kc) > kick_cm
    let kick_cm = abs(kc)
  end
  let edge = edge + 1
end
let kick = kick * 1000
let kick_cm = kick_cm * 1000
echo "slicer_kickback_mv = $&kick"
echo "slicer_kickback_cm_mv = $&kick_cm"
wrdata timing.txt v(cka) v(ckb) v(q) v(qb) v(inp) v(inn) v(sp) v(sn)
.endc
.end
