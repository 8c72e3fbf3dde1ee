clk_rx bench, forwarded clock pair through a lossy line to one lane's slicer clocks
.include circuits/pad.sp
.include circuits/rx_term.sp
.include circuits/vref_gen.sp
.include circuits/clk_rx.sp
.include circuits/clk_buf.sp

.param tstart=3n
.param cline=6.8p
.csparam tstart={tstart}
.csparam half={vdd/2}
.csparam vsup={vdd}
.csparam noise={rxnoise}

* supplies, with the receiver noise on both
vclk vddclk 0 dc {vdd} sin({vdd} {rxnoise/2} 125meg 0 0 0)
vbuf vddbuf 0 dc {vdd} sin({vdd} {rxnoise/2} 125meg 0 0 0)
vpadsup vddpad 0 dc {vdd}

* transmitter clock pair, both lines low until tstart
vsrcp srcp 0 pulse(0 {2*vddtx/4} {tstart} 40p 40p 460p 1n)
vsrcn srcn 0 pulse(0 {2*vddtx/4} {tstart+500p} 40p 40p 460p 1n)

* 50 ohm source and a two-section rc line, about 8 dB down at 1 ghz
* so the fundamental arrives at about 140 mvpp with 10 percent of third harmonic
rsrcp srcp linep 50
rsrcn srcn linen 50
cl1p linep 0 {cline}
cl1n linen 0 {cline}
rlinep linep padp 10
rlinen linen padn 10
cl2p padp 0 {cline}
cl2n padn 0 {cline}

* pads and termination
xpadp padp corep vddpad 0 pad
xpadn padn coren vddpad 0 pad
xtermp corep 0 rx_term
xtermn coren 0 rx_term

* the sixteen lanes' vref filters
xvref0 corep coren vref0 0 vref_gen
xvref1 corep coren vref1 0 vref_gen
xvref2 corep coren vref2 0 vref_gen
xvref3 corep coren vref3 0 vref_gen
xvref4 corep coren vref4 0 vref_gen
xvref5 corep coren vref5 0 vref_gen
xvref6 corep coren vref6 0 vref_gen
xvref7 corep coren vref7 0 vref_gen
xvref8 corep coren vref8 0 vref_gen
xvref9 corep coren vref9 0 vref_gen
xvref10 corep coren vref10 0 vref_gen
xvref11 corep coren vref11 0 vref_gen
xvref12 corep coren vref12 0 vref_gen
xvref13 corep coren vref13 0 vref_gen
xvref14 corep coren vref14 0 vref_gen
xvref15 corep coren vref15 0 vref_gen

xdut corep coren cka ckb vddclk 0 clk_rx

* spine, 300 um of metal each way, three sections
xsa1 cka sa1 Rparasitic r=15
xsa2 sa1 sa2 Rparasitic r=15
xsa3 sa2 spinea Rparasitic r=15
xca0 cka 0 cparasitic c=10f
xca1 sa1 0 cparasitic c=20f
xca2 sa2 0 cparasitic c=20f
xca3 spinea 0 cparasitic c=10f
xsb1 ckb sb1 Rparasitic r=15
xsb2 sb1 sb2 Rparasitic r=15
xsb3 sb2 spineb Rparasitic r=15
xcb0 ckb 0 cparasitic c=10f
xcb1 sb1 0 cparasitic c=20f
xcb2 sb2 0 cparasitic c=20f
xcb3 spineb 0 cparasitic c=10f

* the other 15 lanes' clk_buf inputs, spread along the spine
xla1 sa1 0 cparasitic c=45f
xla2 sa2 0 cparasitic c=45f
xla3 spinea 0 cparasitic c=45f
xlb1 sb1 0 cparasitic c=45f
xlb2 sb2 0 cparasitic c=45f
xlb3 spineb 0 cparasitic c=45f

* this lane, at the far end
xbufa spinea lanea vddbuf 0 clk_buf
xbufb spineb laneb vddbuf 0 clk_buf
xlanea lanea 0 cparasitic c=100f
xlaneb laneb 0 cparasitic c=100f

.control
set num_threads=1
tran 5p 24n 0 10p

let vd = v(padp) - v(padn)
meas tran idlemax max v(cka) from=1n to=$&tstart
meas tran idlemin min v(cka) from=1n to=$&tstart
let idle = (idlemax - idlemin) * 1000
echo "clk_idle_swing_mv = $&idle"

* delay of each cycle from the pad crossing to the lane clock
let ncyc = 17
let delay = vector(ncyc)
let high = vector(ncyc)
let skewr = vector(ncyc)
let skewf = vector(ncyc)
let spacing = vector(ncyc)
let good = 1
let k = 1
while k <= ncyc
  meas tran tcross trig at=0 targ vd val=0 rise=$&k td=$&tstart
  meas tran tlane trig at=0 targ v(lanea) val=$&half rise=1 td=$&tcross
  meas tran tra trig at=0 targ v(cka) val=$&half rise=1 td=$&tcross
  meas tran tfa trig at=0 targ v(cka) val=$&half fall=1 td=$&tra
  meas tran tfb trig at=0 targ v(ckb) val=$&half fall=1 td=$&tcross
  meas tran trb trig at=0 targ v(ckb) val=$&half rise=1 td=$&tfb
  if tcross lt 0 or tlane lt 0 or tra lt 0 or tfa lt 0 or tfb lt 0 or trb lt 0
    let good = 0
  end
  let delay[k-1] = tlane - tcross
  let high[k-1] = tfa - tra
  let skewr[k-1] = tra - tfb
  let skewf[k-1] = tfa - trb
  let spacing[k-1] = trb - tra
  let k = k + 1
end

if good = 1
  let settled = delay[ncyc-1]
  let startup = 0
  let k = 1
  while k <= ncyc
    if abs(delay[k-1] - settled) gt 10p
      let startup = k
    end
    let k = k + 1
  end
  let startup = startup + 1
  let tail = delay[8,ncyc-1]
  let ins = mean(tail) * 1e12
  let jit = (vecmax(tail) - vecmin(tail)) * 1e12
  let duty = mean(high[8,ncyc-1]) / 1n * 100
  let sk = max(abs(mean(skewr[8,ncyc-1])), abs(mean(skewf[8,ncyc-1]))) * 1e12
  echo "clock_insertion_ps = $&ins"
  echo "clock_jitter_ps = $&jit"
  echo "cka_duty_pct = $&duty"
  let bshift = (mean(spacing[8,ncyc-1]) - 500p) * 1e12
  echo "cka_ckb_skew_ps = $&sk"
  echo "ckb_rise_offset_ps = $&bshift"
  if noise = 0
    echo "clk_startup_cycles = $&startup"
  end
else
  echo "clk_rx: an edge is missing, no timing figures"
end

meas tran iclk avg i(vclk) from=12n to=22n
let pclk = -iclk * vsup * 1e6
echo "clk_rx_power_uw = $&pclk"
.endc
.end
