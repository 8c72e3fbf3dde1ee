tx_skew forwarded clock against the data eye at the transmitter pads, clock delay at tap 0
.include circuits/tx_clocks.sp
.include circuits/tx_data.sp
.include circuits/tx_clock.sp

vtx vddtx 0 {vddtx}

* bench clocks through 50 ohm, ck90 a quarter period after ck0
vck0 ck0_src 0 pulse(0 {vddtx} 0.5n 40p 40p 460p 1n)
rck0 ck0_src ck0 50
vck90 ck90_src 0 pulse(0 {vddtx} 0.75n 40p 40p 460p 1n)
rck90 ck90_src ck90 50
vrst rst_src 0 pwl(0 0 2.2n 0 2.23n {vddtx})
rrst rst_src rstb 200

* symbols alternate between levels 0 and 3, so the line moves every unit interval
vlow low 0 0
vhigh high 0 {vddtx}
xtxclocks ck0 rstb ck1 ck2 ck4 wordclk vddtx 0 tx_clocks
xtx ck1 ck2 ck4 low high low high low high low high low high low high low high low high
+ txpad vddtx 0 tx_data
xtxothers1 ck1 0 cparasitic c=90f
xtxothers2 ck2 0 cparasitic c=90f
xtxothers4 ck4 0 cparasitic c=90f
xclk ck90 rstb low low low low txclkp txclkn vddtx 0 tx_clock

* far-end terminations
rdata txpad 0 50
rclkp txclkp 0 50
rclkn txclkn 0 50

.csparam mid={0.125*vddtx}

.control
set num_threads=1
save v(txpad) v(txclkp) v(txclkn)
tran 5p 10n 0 10p

* the pads have settled two nanoseconds after reset, and an edge a whole number of
* words later passes the same muxes, so the third edge after 6 ns serves
meas tran data_edge when v(txpad)=$&mid rise=3 td=6n > /dev/null
meas tran clock_edge when v(txclkp)=v(txclkn) rise=1 td=$&data_edge > /dev/null
if ( data_edge > 0 & clock_edge > data_edge )
  let skew = (clock_edge - data_edge - 250p) * 1e12
  while skew ge 250
    let skew = skew - 500
  end
  while skew lt -250
    let skew = skew + 500
  end
  echo "tx_clock_skew_ps = $&skew"
end
.endc
.end
