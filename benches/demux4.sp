demux4 bench, both phases of one lane from clk_buf clocks and a reset div2 chain
.include circuits/clk_buf.sp
.include circuits/div2.sp
.include circuits/therm_dec.sp
.include circuits/demux4.sp

.param tshift=0.45n
.csparam half={vdd/2}

vsup vdd 0 dc {vdd}

* 1 ghz clocks a and b from bench sources, each through a lane's clk_buf
vcka srca 0 pulse(0 {vdd} 1n 40p 40p 460p 1n)
vckb srcb 0 pulse({vdd} 0 1n 40p 40p 460p 1n)
rcka srca cka_in 50
rckb srcb ckb_in 50
xbufa cka_in cka vdd 0 clk_buf
xbufb ckb_in ckb vdd 0 clk_buf
* the phase's three slicers, three more demux4 clocks and the wire
xlda cka 0 cparasitic c=80f
xldb ckb 0 cparasitic c=80f

* dividers on cka, released from reset after 3 ns
vrst rsrc 0 pwl(0 0 3n 0 3.04n {vdd})
rrst rsrc rstb 1k
xdiv2 cka rstb ck2 ck2b vdd 0 div2
xdiv4 ck2 rstb ck4 ck4b vdd 0 div2
* the other lane demux4 inputs on the divided clocks
xl2 ck2 0 cparasitic c=8f
xl4 ck4 0 cparasitic c=8f

* slicer outputs, bit n launched tshift after source edge n, through therm_dec
* with t1 and t2 low lsb follows t0
vda sla 0 pwl(
+ 0 0 1n 0 1.04n 0 2n 0 2.04n 0 3n 0
+ 3.04n 0 4n 0 4.04n {vdd} 5n {vdd} 5.04n 0 6n 0
+ 6.04n 0 7n 0 7.04n {vdd} 8n {vdd} 8.04n 0 9n 0
+ 9.04n 0 10n 0 10.04n {vdd} 11n {vdd} 11.04n {vdd} 12n {vdd}
+ 12.04n 0 13n 0 13.04n {vdd} 14n {vdd} 14.04n {vdd} 15n {vdd}
+ 15.04n 0 16n 0 16.04n {vdd} 17n {vdd} 17.04n 0 18n 0
+ 18.04n {vdd} 19n {vdd} 19.04n {vdd} 20n {vdd} 20.04n 0 21n 0
+ 21.04n {vdd} 22n {vdd} 22.04n {vdd} 23n {vdd} 23.04n {vdd} 24n {vdd}
+ 24.04n {vdd} 25n {vdd} 25.04n 0 26n 0 26.04n {vdd} 27n {vdd}
+ 27.04n {vdd} 28n {vdd} 28.04n 0 29n 0 29.04n 0 30n 0
+ 30.04n 0 31n 0 31.04n {vdd} 32n {vdd} 32.04n {vdd} 33n {vdd}
+ 33.04n 0 34n 0 34.04n {vdd} 35n {vdd} 35.04n 0 36n 0
+ 36.04n 0 37n 0 37.04n {vdd} 38n {vdd} 38.04n 0 39n 0
+ 39.04n {vdd} 40n {vdd} 40.04n {vdd}
+ ) td={tshift}
vdb slb 0 pwl(
+ 0 0 1.5n 0 1.54n 0 2.5n 0 2.54n 0 3.5n 0
+ 3.54n 0 4.5n 0 4.54n 0 5.5n 0 5.54n 0 6.5n 0
+ 6.54n 0 7.5n 0 7.54n {vdd} 8.5n {vdd} 8.54n 0 9.5n 0
+ 9.54n 0 10.5n 0 10.54n 0 11.5n 0 11.54n 0 12.5n 0
+ 12.54n 0 13.5n 0 13.54n {vdd} 14.5n {vdd} 14.54n {vdd} 15.5n {vdd}
+ 15.54n 0 16.5n 0 16.54n 0 17.5n 0 17.54n 0 18.5n 0
+ 18.54n 0 19.5n 0 19.54n {vdd} 20.5n {vdd} 20.54n 0 21.5n 0
+ 21.54n {vdd} 22.5n {vdd} 22.54n 0 23.5n 0 23.54n 0 24.5n 0
+ 24.54n 0 25.5n 0 25.54n {vdd} 26.5n {vdd} 26.54n {vdd} 27.5n {vdd}
+ 27.54n {vdd} 28.5n {vdd} 28.54n {vdd} 29.5n {vdd} 29.54n 0 30.5n 0
+ 30.54n 0 31.5n 0 31.54n {vdd} 32.5n {vdd} 32.54n 0 33.5n 0
+ 33.54n 0 34.5n 0 34.54n 0 35.5n 0 35.54n {vdd} 36.5n {vdd}
+ 36.54n 0 37.5n 0 37.54n {vdd} 38.5n {vdd} 38.54n {vdd} 39.5n {vdd}
+ 39.54n 0 40.5n 0 40.54n 0
+ ) td={tshift}
rda sla t0a 200
rdb slb t0b 200
rlow low 0 1k
xtha t0a low low msba da vdd 0 therm_dec
xthb t0b low low msbb db vdd 0 therm_dec

xdma da cka ck2 ck4 qa0 qa1 qa2 qa3 vdd 0 demux4
xdmb db ckb ck2 ck4 qb0 qb1 qb2 qb3 vdd 0 demux4
xlq qa0 0 cparasitic c=5f
xlq1 qa1 0 cparasitic c=5f
xlq2 qa2 0 cparasitic c=5f
xlq3 qa3 0 cparasitic c=5f
xlq4 qb0 0 cparasitic c=5f
xlq5 qb1 0 cparasitic c=5f
xlq6 qb2 0 cparasitic c=5f
xlq7 qb3 0 cparasitic c=5f

.control
set num_threads=1
compose pa values 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1
compose pb values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0

* margins are taken on the slicer output's launch after the clock edge at the demux pin
* the slicer may change at the clock edge itself and has settled 450 ps after it at worst
* state lives in shell variables, since vectors go with the plot of each run
set tbuf = 100p
set tloc = 100p
set lo = 0
set hi = 0
set errors = 0
set earliest = 0
set latest = 0

* run 0 is the nominal launch of 300 ps and measures the clock delays
* runs 1 to 5 bisect the early edge of the launch window, runs 6 to 10 the late edge
* the search costs ten runs, so the blocks bench takes run 0 alone and
* make demux-margins sets runs to 11
set runs = 1
let run = 0
set run = 0
while $run < $runs
  if $run = 0
    set launch = 300p
  end
  if $run = 1
    set lo = -500p
    set hi = 300p
  end
  if $run = 6
    set lo = 300p
    set hi = 1300p
  end
  if $run > 0
    let mid = ($lo + $hi) / 2
    set launch = "$&mid"
  end
  let shift = $launch + $tbuf
  alterparam tshift = $&shift
  reset
  tran 5p 20n 0 20p
  if $run = 0
    meas tran tck trig v(srca) val=$&half rise=10 targ v(cka) val=$&half rise=10
    meas tran tck2 trig v(srca) val=$&half rise=10 targ v(xdma.ckp) val=$&half rise=10
    let tl = tck2 - tck
    let tn = shift - tck
    set tbuf = "$&tck"
    set tloc = "$&tl"
    set launch = "$&tn"
  end

  * a load is seen as en high just before the internal clock edge
  let bad = 0
  let loads = 0
  let k = 8
  while k < 20
    let te = k * 1n + $tbuf + $tloc - 80p
    let te2 = te + 50p
    meas tran en avg v(xdma.en) from=$&te to=$&te2
    if en gt half
      let loads = loads + 1
      let ts = k * 1n + $tbuf + 2n
      let ts2 = ts + 0.2n
      meas tran va0 avg v(qa0) from=$&ts to=$&ts2
      meas tran va1 avg v(qa1) from=$&ts to=$&ts2
      meas tran va2 avg v(qa2) from=$&ts to=$&ts2
      meas tran va3 avg v(qa3) from=$&ts to=$&ts2
      meas tran vb0 avg v(qb0) from=$&ts to=$&ts2
      meas tran vb1 avg v(qb1) from=$&ts to=$&ts2
      meas tran vb2 avg v(qb2) from=$&ts to=$&ts2
      meas tran vb3 avg v(qb3) from=$&ts to=$&ts2
      let got = vector(8) * 0
      let got[0] = va0 gt half
      let got[1] = va1 gt half
      let got[2] = va2 gt half
      let got[3] = va3 gt half
      let got[4] = vb0 gt half
      let got[5] = vb1 gt half
      let got[6] = vb2 gt half
      let got[7] = vb3 gt half
      let i = 0
      while i < 4
        let idx = k - 6 + i
        if got[i] ne pa[idx]
          let bad = bad + 1
        end
        if got[i + 4] ne pb[idx]
          let bad = bad + 1
        end
        let i = i + 1
      end
    end
    let k = k + 1
  end
  if loads lt 2
    let bad = bad + 100
  end

  if $run = 0
    set errors = "$&bad"
  end
  if $run > 0
    if $run < 6
      if bad gt 0
        set lo = $launch
      else
        set hi = $launch
      end
    else
      if bad gt 0
        set hi = $launch
      else
        set lo = $launch
      end
    end
  end
  if $run = 5
    set earliest = $hi
  end
  if $run = 10
    set latest = $lo
  end
  let next = $run + 1
  set run = "$&next"
end

let tbufps = $tbuf * 1e12
echo "demux_errors = $errors"
echo "demux_clk_buf_delay_ps = $&tbufps"
if $runs = 11
  let early = $earliest * 1e12
  let late = $latest * 1e12
  let hold = -early
  let setup = late - 450
  echo "demux_launch_earliest_ps = $&early"
  echo "demux_launch_latest_ps = $&late"
  echo "demux_hold_margin_ps = $&hold"
  echo "demux_setup_margin_ps = $&setup"
end
.endc
.end
