tx_driver levels, step ratio, msb to lsb skew and output impedance
.include circuits/txclk_buf.sp
.include circuits/ser_mux2.sp
.include circuits/tx_driver.sp

vsup vdd 0 {vddtx}

* 1 GHz clock through 50 ohm into the last mux stage of each tree
vck cksrc 0 pulse(0 {vddtx} 0.5n 40p 40p 460p 1n)
rck cksrc ck0 50
xbuf ck0 ck1 vdd 0 txclk_buf
xwck1 ck1 0 cparasitic c=10f

* both mux inputs change together while ck is high, so each step leaves on a falling ck edge
vmsb msbsrc 0 pwl(0 0 6.6n 0 6.63n {vddtx} 12.6n {vddtx} 12.63n 0 15.6n 0 15.63n {vddtx} 17.6n {vddtx} 17.63n 0 24.6n 0 24.63n {vddtx})
vlsb lsbsrc 0 pwl(0 0 3.6n 0 3.63n {vddtx} 6.6n {vddtx} 6.63n 0 9.6n 0 9.63n {vddtx} 12.6n {vddtx} 12.63n 0 19.6n 0 19.63n {vddtx} 24.6n {vddtx} 24.63n 0)
rmsb0 msbsrc m0 200
rmsb1 msbsrc m1 200
rlsb0 lsbsrc l0 200
rlsb1 lsbsrc l1 200
xmuxm m0 m1 ck1 msb vdd 0 ser_mux2
xmuxl l0 l1 ck1 lsb vdd 0 ser_mux2

xdrv msb lsb pad vdd 0 tx_driver
rterm pad 0 50

* 1 mA into the pad late in each of the four level steps
iinj 0 pad pwl(0 0 2.20n 0 2.23n 1m 3.00n 1m 3.03n 0 5.20n 0 5.23n 1m 6.00n 1m 6.03n 0 8.20n 0 8.23n 1m 9.00n 1m 9.03n 0 11.20n 0 11.23n 1m 12.00n 1m 12.03n 0)

.csparam half={vddtx/2}

.control
set num_threads=1
tran 2p 27n

let failed = 0
let va = vector(4)
let vb = vector(4)
let k = 0
while k < 4
  let t1 = 3n*k + 1.8n
  let t2 = 3n*k + 2.15n
  let t3 = 3n*k + 2.6n
  let t4 = 3n*k + 2.95n
  let lo = -1
  let hi = -1
  meas tran lo avg v(pad) from=$&t1 to=$&t2
  meas tran hi avg v(pad) from=$&t3 to=$&t4
  if lo < 0 or hi < 0
    let failed = 1
  end
  let va[k] = lo
  let vb[k] = hi
  let k = k + 1
end
if failed
  echo "driver bench: level measure failed"
  quit 1
end

* output impedance from the 1 mA step, with the 50 ohm load taken out
let rpar = (vb - va)/1m
let rout = 1/(1/rpar - 1/50)
let level0_mv = va[0]*1000
let level1_mv = va[1]*1000
let level2_mv = va[2]*1000
let level3_mv = va[3]*1000
let step1 = va[1] - va[0]
let step2 = va[2] - va[1]
let step3 = va[3] - va[2]
let steps = vector(3)
let steps[0] = step1
let steps[1] = step2
let steps[2] = step3
let stepmin = vecmin(steps)
let stepmax = vecmax(steps)
let step_ratio = stepmin/stepmax
let rout_min = vecmin(rout)
let rout_max = vecmax(rout)

* msb step 0 to 2 leaves at the ck edge near 16 ns, lsb step 0 to 1 near 20 ns
let msbmid = (va[0] + va[2])/2
let lsbmid = (va[0] + va[1])/2
let tckm = -1
let tckl = -1
let tm = -1
let tl = -1
meas tran tckm when v(ck1)=$&half fall=1 td=15.7n
meas tran tckl when v(ck1)=$&half fall=1 td=19.7n
meas tran tm when v(pad)=$&msbmid rise=1 td=15.7n
meas tran tl when v(pad)=$&lsbmid rise=1 td=19.7n
if tckm < 0 or tckl < 0 or tm < 0 or tl < 0
  echo "driver bench: edge measure failed"
  quit 1
end
let msb_lsb_skew_ps = ((tm - tckm) - (tl - tckl))*1e12
let launch_ps = (tl - tckl)*1e12

* level 1 to 2 with msb rising and lsb falling must stay between levels 0 and 3
let dipmin = -1
let dipmax = -1
meas tran dipmin min v(pad) from=25.0n to=25.8n
meas tran dipmax max v(pad) from=25.0n to=25.8n
if dipmin < 0 or dipmax < 0
  echo "driver bench: transition measure failed"
  quit 1
end
let transition12_min_mv = dipmin*1000
let transition12_max_mv = dipmax*1000

echo "level0_mv = $&level0_mv"
echo "level1_mv = $&level1_mv"
echo "level2_mv = $&level2_mv"
echo "level3_mv = $&level3_mv"
echo "level_step_ratio = $&step_ratio"
echo "msb_lsb_skew_ps = $&msb_lsb_skew_ps"
echo "driver_launch_ps = $&launch_ps"
echo "driver_rout_min_ohm = $&rout_min"
echo "driver_rout_max_ohm = $&rout_max"
echo "transition12_min_mv = $&transition12_min_mv"
echo "transition12_max_mv = $&transition12_max_mv"
.endc
.end
