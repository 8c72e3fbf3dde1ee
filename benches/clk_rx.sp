clk_rx bench, the forwarded clock from the transmit clock lane through the package to one lane's slicer clocks
.include circuits/txclk_buf.sp
.include circuits/ser_mux2.sp
.include circuits/sst_unit.sp
.include circuits/pad.sp
.include channel/clock_channel.sp
.include circuits/rx_clock.sp
.include circuits/slicer.sp
.include circuits/div2.sp

.param tstart=2n
.csparam tstart={tstart}
.csparam half={vdd/2}
.csparam vsup={vdd}

* supplies, the receiver's with its switching noise as in the lane
vtx vddtx 0 {vddtx}
vrxc vdd_rxclk 0 sin({vdd} {rxnoise/2} 125meg)
vrx vdd_rx 0 sin({vdd} {rxnoise/2} 125meg)
vslicer vdd_slicer 0 sin({vdd} {rxnoise/2} 125meg)
vdivider vdd_divider 0 sin({vdd} {rxnoise/2} 125meg)

* ck90 through 50 ohm, dead until tstart
vck ck90_src 0 pulse(0 {vddtx} {tstart} 40p 40p 460p 1n)
rck ck90_src ck90 50

* transmit clock lane without its delay line, clkp follows ck90 and clkn is its inverse
xckin ck90 ck vddtx 0 txclk_buf
xwck ck 0 cparasitic c=13f
xmuxp 0 vddtx ck clkp vddtx 0 ser_mux2
xmuxn vddtx 0 ck clkn vddtx 0 ser_mux2
xwclkp clkp 0 cparasitic c=5f
xwclkn clkn 0 cparasitic c=5f

* three units toggle and three are held low on each line
xp0 clkp linep vddtx 0 sst_unit
xp1 clkp linep vddtx 0 sst_unit
xp2 clkp linep vddtx 0 sst_unit
xp3 0 linep vddtx 0 sst_unit
xp4 0 linep vddtx 0 sst_unit
xp5 0 linep vddtx 0 sst_unit
xn0 clkn linen vddtx 0 sst_unit
xn1 clkn linen vddtx 0 sst_unit
xn2 clkn linen vddtx 0 sst_unit
xn3 0 linen vddtx 0 sst_unit
xn4 0 linen vddtx 0 sst_unit
xn5 0 linen vddtx 0 sst_unit
xwlinep linep 0 cparasitic c=20f
xwlinen linen 0 cparasitic c=20f
xtxpadp txclkp linep vddtx 0 pad
xtxpadn txclkn linen vddtx 0 pad

xchannel txclkp txclkn rxclkp rxclkn clock_channel

xclock rxclkp rxclkn cka ckb dcka dckb vref vdd_rxclk vdd_rx 0 rx_clock

* each phase's three slicers with a small input and code zero
vslp slp 0 0.285
vsln sln 0 0.265
vlow lo 0 0
xsa0 slp sln cka lo lo lo lo lo lo lo lo qa0 qba0 vdd_slicer 0 slicer
xsa1 slp sln cka lo lo lo lo lo lo lo lo qa1 qba1 vdd_slicer 0 slicer
xsa2 slp sln cka lo lo lo lo lo lo lo lo qa2 qba2 vdd_slicer 0 slicer
xwcka cka 0 cparasitic c=15f
xsb0 slp sln ckb lo lo lo lo lo lo lo lo qb0 qbb0 vdd_slicer 0 slicer
xsb1 slp sln ckb lo lo lo lo lo lo lo lo qb1 qbb1 vdd_slicer 0 slicer
xsb2 slp sln ckb lo lo lo lo lo lo lo lo qb2 qbb2 vdd_slicer 0 slicer
xwckb ckb 0 cparasitic c=15f

* demultiplexer clocks, two demux4 clock inputs each and the shared dividers on phase a
vrst rst_src 0 pwl(0 0 8n 0 8.03n {vdd})
rrst rst_src rstb 200
xdiv2 dcka rstb ck2 ck2b vdd_divider 0 div2
xdiv4 ck2 rstb ck4 ck4b vdd_divider 0 div2
xwck2 ck2 0 cparasitic c=60f
xwck4 ck4 0 cparasitic c=60f
xwdcka dcka 0 cparasitic c=20f
xwdckb dckb 0 cparasitic c=10f

.control
set num_threads=1
option klu
save v(vref) v(rxclkp) v(rxclkn) v(cka) v(ckb) v(dcka) v(dckb) i(vrxc) i(vrx)

* the figures with a 15 ps step limit are within 0.25 ps, 0.15 mV and 0.1 % of duty of those with 10 ps
tran 5p 45n 0 15p

* this lane's vref from the real clock lane through the package, once its filter has settled
meas tran vref_lane avg v(vref) from=35n to=45n
let vref_lane_mv = vref_lane * 1000
echo "clock_vref_mv = $&vref_lane_mv"
meas tran pad_p avg v(rxclkp) from=35n to=45n
meas tran pad_n avg v(rxclkn) from=35n to=45n
let pad_cm_mv = (pad_p + pad_n) * 500
echo "clock_pad_cm_mv = $&pad_cm_mv"

* per pad cycle, each phase's rising edge after its own pad crossing
let vd = v(rxclkp) - v(rxclkn)
let ncyc = 40
let dela = vector(ncyc)
let delb = vector(ncyc)
let higha = vector(ncyc)
let highb = vector(ncyc)
let offa = vector(ncyc)
let offb = vector(ncyc)
let tpads = vector(ncyc)
let tpadf = vector(ncyc)
let padok = 1
let k = 1
while k <= ncyc
  let tpr = -1
  let tpf = -1
  let tra = -1
  let tfa = -1
  let trb = -1
  let tfb = -1
  let tda = -1
  let tdb = -1
  meas tran tpr when vd=0 rise=$&k td=$&tstart > /dev/null
  meas tran tpf when vd=0 fall=$&k td=$&tstart > /dev/null
  if tpr lt 0 or tpf lt 0
    let padok = 0
  else
    meas tran tra when v(cka)=$&half rise=1 td=$&tpr > /dev/null
    meas tran tfa when v(cka)=$&half fall=1 td=$&tra > /dev/null
    meas tran trb when v(ckb)=$&half rise=1 td=$&tpf > /dev/null
    meas tran tfb when v(ckb)=$&half fall=1 td=$&trb > /dev/null
    meas tran tda when v(dcka)=$&half rise=1 td=$&tpr > /dev/null
    meas tran tdb when v(dckb)=$&half rise=1 td=$&tpf > /dev/null
  end
  let tpads[k-1] = tpr
  let tpadf[k-1] = tpf
  let dela[k-1] = tra - tpr
  let delb[k-1] = trb - tpf
  let higha[k-1] = tfa - tra
  let highb[k-1] = tfb - trb
  let offa[k-1] = tda - tra
  let offb[k-1] = tdb - trb
  if tra lt 0 or tfa lt 0 or trb lt 0 or tfb lt 0 or tda lt 0 or tdb lt 0
    let dela[k-1] = -1
    let delb[k-1] = -1
  end
  let k = k + 1
end

* cycles 25 to 40, two periods of the supply noise after the channel's slow settling, must all be there
let wa = dela[24,39]
let wb = delb[24,39]
if padok = 0 or vecmin(wa) lt 0 or vecmin(wb) lt 0
  echo "clk_rx: a pad crossing or a clock edge is missing, no timing figures"
else
  let meana = mean(wa)
  let meanb = mean(wb)
  let ins = max(meana, meanb) * 1e12
  let skew = (meanb - meana) * 1e12
  let jit = max(vecmax(wa) - vecmin(wa), vecmax(wb) - vecmin(wb)) * 1e12
  let ha = higha[24,39]
  let hb = highb[24,39]
  let dutymin = min(vecmin(ha), vecmin(hb)) / 1n * 100
  let dutymax = max(vecmax(ha), vecmax(hb)) / 1n * 100
  let demuxa = mean(offa[24,39]) * 1e12
  let demuxb = mean(offb[24,39]) * 1e12
  echo "clock_insertion_ps = $&ins"
  echo "clock_ab_skew_ps = $&skew"
  echo "clock_jitter_pp_ps = $&jit"
  echo "clock_duty_min_pct = $&dutymin"
  echo "clock_duty_max_pct = $&dutymax"
  echo "demux_clock_offset_a_ps = $&demuxa"
  echo "demux_clock_offset_b_ps = $&demuxb"

  * start-up ends after the last pad cycle in which either phase misses its edge or runs at a
  * period more than 100 ps from 1 ns
  let startup = 0
  let k = 0
  while k < ncyc - 1
    let strays = 0
    if dela[k] lt 0 or delb[k] lt 0 or dela[k+1] lt 0 or delb[k+1] lt 0
      let strays = 1
    else
      let perioda = tpads[k+1] + dela[k+1] - tpads[k] - dela[k]
      let periodb = tpadf[k+1] + delb[k+1] - tpadf[k] - delb[k]
      if abs(perioda - 1n) gt 100p or abs(periodb - 1n) gt 100p
        let strays = 1
      end
    end
    if strays = 1
      let startup = k + 1
    end
    let k = k + 1
  end
  let startup = startup + 1
  echo "clock_startup_cycles = $&startup"
end

* supply power over the last sixteen cycles
let tfrom = tstart + 24.5n
let tto = tfrom + 16n
meas tran irxc avg i(vrxc) from=$&tfrom to=$&tto > /dev/null
meas tran irx avg i(vrx) from=$&tfrom to=$&tto > /dev/null
let pshared = -irxc * vsup * 1000
let plane = -irx * vsup * 1000
let pshare = pshared / 16 + plane
echo "clock_power_mw = $&pshared"
echo "clock_lane_power_mw = $&plane"
echo "clock_share_mw = $&pshare"
.endc
.end
