two_lane_reset word alignment of two lanes on the shared dividers, reset released across a clock period
.include circuits/tx_clocks.sp
.include circuits/tx_data.sp
.include circuits/rx_dividers.sp
.include circuits/demux4.sp

.param release=2.2n
.csparam half={vddtx/2}
.csparam rxhalf={vdd/2}

vtx vddtx 0 {vddtx}
vsup vdd 0 {vdd}

* ck0 through 50 ohm with rising edges at 0.5 ns + n
vck0 ck0_src 0 pulse(0 {vddtx} 0.5n 40p 40p 460p 1n)
rck0 ck0_src ck0 50
vrst rst_src 0 pwl(0 0 {release} 0 {release+30p} {vddtx})
rrst rst_src rstb 200

xclocks ck0 rstb ck1 ck2 ck4 wordclk vddtx 0 tx_clocks
xwword wordclk 0 cparasitic c=20f
* the other fourteen lanes' clock buffers
xothers1 ck1 0 cparasitic c=84f
xothers2 ck2 0 cparasitic c=84f
xothers4 ck4 0 cparasitic c=84f

* both lanes hold the same word, symbols 0 1 3 2 2 0 3 1, which no rotation repeats,
* so a lane that left reset on another edge shows as a shift of whole symbols
vlow low_src 0 0
vhigh high_src 0 {vddtx}
rlow low_src low 200
rhigh high_src high 200
xlane0 ck1 ck2 ck4 low low high high high low high low low high high low low low high high
+ pad0 vddtx 0 tx_data
xlane1 ck1 ck2 ck4 low low high high high low high low low high high low low low high high
+ pad1 vddtx 0 tx_data
rterm0 pad0 0 50
rterm1 pad1 0 50

* receive side, two lanes' phase a demux4 on the one receive divider pair, each
* clocked through its own 50 ohm as from its own small buffer
vcka cka_src 0 pulse(0 {vdd} 1n 40p 40p 460p 1n)
rcka0 cka_src cka0 50
rcka1 cka_src cka1 50
rckd cka_src ckdiv 50
xlcka0 cka0 0 cparasitic c=15f
xlcka1 cka1 0 cparasitic c=15f
vrxrst rxrst_src 0 pwl(0 0 {release} 0 {release+30p} {vdd})
rrxrst rxrst_src rstb_rx 1k
xrxdividers ckdiv rstb_rx ck2 ck4 vdd 0 rx_dividers
* the wire along sixteen lanes and the other 62 demux4
xlck2 ck2 0 cparasitic c=130f
xlck4 ck4 0 cparasitic c=140f

* both demux4 take the same bits 0 0 0 1 0 1 1 1, whose eight 4-bit windows all differ,
* each bit launched 300 ps after its clock edge
vbits bits_src 0 pwl(0 0 2.96n 0 3n {vdd} 3.96n {vdd} 4n 0 4.96n 0 5n {vdd} 7.96n {vdd} 8n 0) r=0 td=0.3n
rbits0 bits_src d0 200
rbits1 bits_src d1 200
xdemux0 d0 cka0 ck2 ck4 q00 q01 q02 q03 vdd 0 demux4
xdemux1 d1 cka1 ck2 ck4 q10 q11 q12 q13 vdd 0 demux4
xlq00 q00 0 cparasitic c=5f
xlq01 q01 0 cparasitic c=5f
xlq02 q02 0 cparasitic c=5f
xlq03 q03 0 cparasitic c=5f
xlq10 q10 0 cparasitic c=5f
xlq11 q11 0 cparasitic c=5f
xlq12 q12 0 cparasitic c=5f
xlq13 q13 0 cparasitic c=5f

.control
set num_threads=1
compose word values 0 1 3 2 2 0 3 1
compose bits values 0 0 0 1 0 1 1 1
* two instants fall within 70 ps either side of the ck0 edge that retimes the reset
compose releases values 2.2n 2.45n 2.575n 2.7n 2.95n
let count = length(releases)
set count = "$&count"

* state lives in shell variables, since vectors go with the plot of each run
set worst = 0
set total = 0
set rxworst = 0
set rxtotal = 0
set j = 0
while $j < $count
  let instant = releases[$j]
  alterparam release = $&instant
  reset
  tran 5p 13n 0 10p

  * symbols sampled 300 ps after each ck1 edge of lane 0 from 7 ns on, one word
  let first = -1
  meas tran first when v(xlane0.ck1l)=$&half rise=1 td=7n > /dev/null
  let bad = 0
  if first lt 0
    let bad = 100
    let first = 7n
  end
  let out0 = vector(8)
  let out1 = vector(8)
  let k = 0
  while k lt 8
    let at = first + 300p + k * 500p
    let m0 = -1
    let l0 = -1
    let m1 = -1
    let l1 = -1
    meas tran m0 find v(xlane0.msb) at=$&at > /dev/null
    meas tran l0 find v(xlane0.lsb) at=$&at > /dev/null
    meas tran m1 find v(xlane1.msb) at=$&at > /dev/null
    meas tran l1 find v(xlane1.lsb) at=$&at > /dev/null
    if m0 lt -0.5 or l0 lt -0.5 or m1 lt -0.5 or l1 lt -0.5
      let bad = bad + 100
    end
    let out0[k] = 2 * (m0 gt half) + (l0 gt half)
    let out1[k] = 2 * (m1 gt half) + (l1 gt half)
    let k = k + 1
  end

  * each lane's rotation against the word, then the two lanes against each other
  let best0 = 99
  let best1 = 99
  let offset0 = 0
  let offset1 = 0
  let r = 0
  while r < 8
    let miss0 = 0
    let miss1 = 0
    let k = 0
    while k lt 8
      let index = k + r - 8 * floor((k + r) / 8)
      if out0[k] ne word[index]
        let miss0 = miss0 + 1
      end
      if out1[k] ne word[index]
        let miss1 = miss1 + 1
      end
      let k = k + 1
    end
    if miss0 lt best0
      let best0 = miss0
      let offset0 = r
    end
    if miss1 lt best1
      let best1 = miss1
      let offset1 = r
    end
    let r = r + 1
  end
  let apart = 0
  let k = 0
  while k lt 8
    if out0[k] ne out1[k]
      let apart = apart + 1
    end
    let k = k + 1
  end
  let skew = offset1 - offset0
  if skew ge 4
    let skew = skew - 8
  end
  if skew lt -4
    let skew = skew + 8
  end
  let bad = bad + best0 + best1 + apart
  let size = abs(skew)
  if size gt $worst
    set worst = "$&size"
  end
  let total = $total + bad
  set total = "$&total"

  * receive words read 250 ps after each cka edge from 7 ns on, where no output latch is open
  let rxbad = 0
  let rxskew = 0
  let n = 7
  while n lt 13
    let at = n * 1n + 250p
    let w0 = -1
    let w1 = -1
    let w2 = -1
    let w3 = -1
    let w4 = -1
    let w5 = -1
    let w6 = -1
    let w7 = -1
    meas tran w0 find v(q00) at=$&at > /dev/null
    meas tran w1 find v(q01) at=$&at > /dev/null
    meas tran w2 find v(q02) at=$&at > /dev/null
    meas tran w3 find v(q03) at=$&at > /dev/null
    meas tran w4 find v(q10) at=$&at > /dev/null
    meas tran w5 find v(q11) at=$&at > /dev/null
    meas tran w6 find v(q12) at=$&at > /dev/null
    meas tran w7 find v(q13) at=$&at > /dev/null
    if w0 lt -0.5 or w1 lt -0.5 or w2 lt -0.5 or w3 lt -0.5 or w4 lt -0.5 or w5 lt -0.5 or w6 lt -0.5 or w7 lt -0.5
      let rxbad = rxbad + 100
    end
    let w = vector(8)
    let w[0] = w0
    let w[1] = w1
    let w[2] = w2
    let w[3] = w3
    let w[4] = w4
    let w[5] = w5
    let w[6] = w6
    let w[7] = w7
    let start0 = -1
    let start1 = -1
    let p = 0
    while p lt 8
      let same0 = 0
      let same1 = 0
      let i = 0
      while i lt 4
        let index = p + i - 8 * floor((p + i) / 8)
        if (w[i] gt rxhalf) eq bits[index]
          let same0 = same0 + 1
        end
        if (w[i + 4] gt rxhalf) eq bits[index]
          let same1 = same1 + 1
        end
        let i = i + 1
      end
      if same0 eq 4
        let start0 = p
      end
      if same1 eq 4
        let start1 = p
      end
      let p = p + 1
    end
    if start0 lt 0 or start1 lt 0
      let rxbad = rxbad + 1
    else
      let shift = start1 - start0
      if shift ge 4
        let shift = shift - 8
      end
      if shift lt -4
        let shift = shift + 8
      end
      if shift ne 0
        let rxbad = rxbad + 1
      end
      if abs(shift) gt rxskew
        let rxskew = abs(shift)
      end
    end
    let n = n + 1
  end
  if rxskew gt $rxworst
    set rxworst = "$&rxskew"
  end
  let rxtotal = $rxtotal + rxbad
  set rxtotal = "$&rxtotal"
  let ns = instant * 1e9
  echo "release $&ns ns: lane 0 offset $&offset0, lane 1 offset $&offset1, errors $&bad, receive errors $&rxbad"
  let next = $j + 1
  set j = "$&next"
end

echo "two_lane_releases = $count"
echo "two_lane_word_skew_ui = $worst"
echo "two_lane_errors = $total"
echo "two_lane_rx_word_skew_ui = $rxworst"
echo "two_lane_rx_errors = $rxtotal"
.endc
.end
