tx_serializer word order through the 8:1 tree
.include circuits/tx_clocks.sp
.include circuits/txclk_buf.sp
.include circuits/tx_serializer.sp
.include circuits/tx_driver.sp

vsup vdd 0 {vddtx}

* clocks as in tx_clocks and tx_data, 1 GHz through 50 ohm with rising edges at 0.5 ns + n
vck ck0src 0 pulse(0 {vddtx} 0.5n 40p 40p 460p 1n)
rck ck0src ck0 50
xclocks ck0 rstb ck1 ck2 ck4 wordclk vdd 0 tx_clocks
xwword wordclk 0 cparasitic c=20f
* the other fifteen lanes' clock buffers
xother1 ck1 0 cparasitic c=90f
xother2 ck2 0 cparasitic c=90f
xother4 ck4 0 cparasitic c=90f
xbuf1 ck1 ck1l vdd 0 txclk_buf
xbuf2 ck2 ck2l vdd 0 txclk_buf
xbuf4 ck4 ck4l vdd 0 txclk_buf
xwck1 ck1l 0 cparasitic c=10f
xwck2 ck2l 0 cparasitic c=10f
xwck4 ck4l 0 cparasitic c=12f

* the lsb tree shares the clocks
xserlsb 0 0 0 0 0 0 0 0 ck1l ck2l ck4l ylsb vdd 0 tx_serializer

* reset released while ck0 is low, retimed on the ck0 edge at 1.5 ns, so the first
* divided edge follows ck0 at 2.5 ns
vrst rstsrc 0 pwl(0 0 1.2n 0 1.23n {vddtx})
rrst rstsrc rstb 200

* four words, each 1.2 ns after a ck0 edge and so after wordclk at every corner
vd0 src0 0 pwl(0 0 3.70n 0 3.73n {vddtx} 7.70n {vddtx} 7.73n 0 11.70n 0 11.73n {vddtx} 15.70n {vddtx} 15.73n 0)
vd1 src1 0 pwl(0 0 3.70n 0 3.73n 0 7.70n 0 7.73n {vddtx} 11.70n {vddtx} 11.73n {vddtx} 15.70n {vddtx} 15.73n {vddtx})
vd2 src2 0 pwl(0 0 3.70n 0 3.73n {vddtx} 7.70n {vddtx} 7.73n 0 11.70n 0 11.73n 0 15.70n 0 15.73n {vddtx})
vd3 src3 0 pwl(0 0 3.70n 0 3.73n {vddtx} 7.70n {vddtx} 7.73n 0 11.70n 0 11.73n {vddtx} 15.70n {vddtx} 15.73n 0)
vd4 src4 0 pwl(0 0 3.70n 0 3.73n 0 7.70n 0 7.73n {vddtx} 11.70n {vddtx} 11.73n 0 15.70n 0 15.73n {vddtx})
vd5 src5 0 pwl(0 0 3.70n 0 3.73n 0 7.70n 0 7.73n {vddtx} 11.70n {vddtx} 11.73n 0 15.70n 0 15.73n 0)
vd6 src6 0 pwl(0 0 3.70n 0 3.73n {vddtx} 7.70n {vddtx} 7.73n 0 11.70n 0 11.73n 0 15.70n 0 15.73n {vddtx})
vd7 src7 0 pwl(0 0 3.70n 0 3.73n 0 7.70n 0 7.73n {vddtx} 11.70n {vddtx} 11.73n {vddtx} 15.70n {vddtx} 15.73n {vddtx})
rd0 src0 d0 200
rd1 src1 d1 200
rd2 src2 d2 200
rd3 src3 d3 200
rd4 src4 d4 200
rd5 src5 d5 200
rd6 src6 d6 200
rd7 src7 d7 200

xser d0 d1 d2 d3 d4 d5 d6 d7 ck1l ck2l ck4l y vdd 0 tx_serializer

* both trees load the driver as in tx_data
xdrv y ylsb pad vdd 0 tx_driver
rload pad 0 50

.csparam half={vddtx/2}

.control
set num_threads=1
* the last sample, mid symbol in the fourth word, falls near 22.4 ns at slow
save v(y) v(wordclk)
tran 5p 23n 0 10p
linearize v(y) v(wordclk)

* word clock edge, then the first symbol of the first word at y
let tck4 = -1
let tfirst = -1
meas tran tck4 when v(wordclk)=$&half rise=1 > /dev/null
meas tran tfirst when v(y)=$&half rise=1 td=5n > /dev/null
if tck4 < 0 or tfirst < 0
  echo "serializer bench: clock or data edge not found"
  quit 1
end
let latency = tfirst - tck4

* sample mid symbol, 0.25 ns after the launch of each bit
compose expected values 1 0 1 1 0 0 1 0 0 1 0 0 1 1 0 1 1 1 0 1 0 0 0 1 0 1 1 0 1 0 1 1
let step = time[1] - time[0]
let last = length(time) - 1
let errors = 0
let k = 0
while k < 32
  let index = floor((tfirst + 0.25e-9 + k*0.5e-9 - time[0])/step + 0.5)
  if index > last
    echo "serializer bench: sample $&k beyond the end of the run"
    quit 1
  end
  let level = v(y)[index]
  let bit = level gt half
  if bit ne expected[k]
    let errors = errors + 1
  end
  let k = k + 1
end
let latency_ps = latency*1e12
echo "serializer_errors = $&errors"
echo "serializer_latency_ps = $&latency_ps"
let first_ns = tfirst * 1e9
echo "serializer_first_edge_ns = $&first_ns"
.endc
.end
