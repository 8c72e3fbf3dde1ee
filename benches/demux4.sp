demux4 bench, both phases of one lane on 40 ps CMOS clocks with the receive dividers
.include circuits/rx_dividers.sp
.include circuits/therm_dec.sp
.include circuits/demux4.sp

.param tshift=0.3n
.csparam half={vdd/2}

vsup vdd 0 dc {vdd}

* 1 ghz phase clocks through 50 ohm, as from the demultiplexer's own small buffer
vcka srca 0 pulse(0 {vdd} 1n 40p 40p 460p 1n)
vckb srcb 0 pulse({vdd} 0 1n 40p 40p 460p 1n)
rcka srca cka 50
rckb srcb ckb 50
* the other demux4 of each phase and the wire
xlda cka 0 cparasitic c=15f
xldb ckb 0 cparasitic c=15f

* dividers on phase a through their own buffer, reset released at an arbitrary 3.3 ns
rckd srca ckdiv 50
vrst rsrc 0 pwl(0 0 3.3n 0 3.33n {vdd})
rrst rsrc rstb 1k
xdividers ckdiv rstb ck2 ck4 vdd 0 rx_dividers
* the wire along sixteen lanes and the other 62 demux4
xl2 ck2 0 cparasitic c=130f
xl4 ck4 0 cparasitic c=140f

* slicer outputs, bit n launched tshift after source edge n
* phase a toggles t0 with t1 and t2 low, so the lsb path carries it
* phase b toggles t1 with t0 high and t2 low, so the msb path carries it
vda sla 0 pwl(
+ 0 0 1n 0 1.04n 0 2n 0 2.04n 0 3n 0
+ 3.04n 0 4n 0 4.04n {vdd} 5n {vdd} 5.04n 0 6n 0
+ 6.04n 0 7n 0 7.04n {vdd} 8n {vdd} 8.04n 0 9n 0
+ 9.04n 0 10n 0 10.04n {vdd} 11n {vdd} 11.04n {vdd} 12n {vdd}
+ 12.04n 0 13n 0 13.04n {vdd} 14n {vdd} 14.04n {vdd} 15n {vdd}
+ 15.04n 0 16n 0 16.04n {vdd} 17n {vdd} 17.04n 0 18n 0
+ 18.04n {vdd} 19n {vdd} 19.04n {vdd} 20n {vdd} 20.04n 0 21n 0
+ 21.04n {vdd} 22n {vdd} 22.04n {vdd} 23n {vdd} 23.04n {vdd} 24n {vdd}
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
+ ) td={tshift}
rda sla ta 200
rdb slb tb 200
rlow low 0 1k
rhigh high vdd 1k
xtha ta low low msba da vdd 0 therm_dec
xthb high tb low db lsbb vdd 0 therm_dec
* the other phase's demux4 on each unused decoder output
xlmsba msba 0 cparasitic c=4f
xllsbb lsbb 0 cparasitic c=4f

xdma da cka ck2 ck4 qa0 qa1 qa2 qa3 vdd 0 demux4
xdmb db ckb ck2 ck4 qb0 qb1 qb2 qb3 vdd 0 demux4
* logic inputs
xlq0 qa0 0 cparasitic c=5f
xlq1 qa1 0 cparasitic c=5f
xlq2 qa2 0 cparasitic c=5f
xlq3 qa3 0 cparasitic c=5f
xlq4 qb0 0 cparasitic c=5f
xlq5 qb1 0 cparasitic c=5f
xlq6 qb2 0 cparasitic c=5f
xlq7 qb3 0 cparasitic c=5f

.control
set num_threads=1
compose pa values 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1
compose pb values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0

* the launch is taken at the decoder input after the clock edge at the demux pin
* the slicer may change at the clock edge itself and has settled 450 ps after it at worst
* state lives in shell variables, since vectors go with the plot of each run
set tpin = 0
set lo = 0
set hi = 0
set errors = 0
set earliest = 0
set latest = 0

* run 0 is the nominal launch of 300 ps after the pin edge and measures the clock timing
* runs 1 to 5 bisect the early edge of the launch window, runs 6 to 10 the late edge
* the search costs ten runs, so the blocks bench takes run 0 alone and
* make demux-margins sets runs to 11
set runs = 1
set run = 0
while $run < $runs
  if $run = 0
    set launch = 300p
  end
  if $run = 1
    set lo = -400p
    set hi = 300p
  end
  if $run = 6
    set lo = 300p
    set hi = 1100p
  end
  if $run > 0
    let mid = ($lo + $hi) / 2
    set launch = "$&mid"
  end
  let shift = $launch + $tpin
  alterparam tshift = $&shift
  reset
  tran 5p 20n 0 20p

  if $run = 0
    meas tran tck trig v(srca) val=$&half rise=10 targ v(cka) val=$&half rise=10 > /dev/null
    meas tran tck2 when v(ck2)=$&half cross=1 td=9.9n > /dev/null
    meas tran tck4 when v(ck4)=$&half cross=1 td=9.9n > /dev/null
    let tn = shift - tck
    set tpin = "$&tck"
    set launch = "$&tn"
    * divided clocks after the phase a pin edge before them
    let ck2ps = (tck2 - tck - 1n * floor((tck2 - tck) / 1n)) * 1e12
    let ck4ps = (tck4 - tck - 1n * floor((tck4 - tck) / 1n)) * 1e12
    set ck2delay = "$&ck2ps"
    set ck4delay = "$&ck4ps"
  end

  * a load is seen as the gated clock high just before the pin edge of each phase
  * phase b must load half a cycle after phase a, or the word order is broken
  let bad = 0
  let loads = 0
  let k = 8
  while k < 19
    let te = k * 1n + $tpin - 150p
    let te2 = te + 100p
    meas tran ga avg v(xdma.load) from=$&te to=$&te2 > /dev/null
    let te = te + 0.5n
    let te2 = te2 + 0.5n
    meas tran gb avg v(xdmb.load) from=$&te to=$&te2 > /dev/null
    if ga gt half
      let loads = loads + 1
      if gb lt half
        let bad = bad + 1
      end
      let ts = k * 1n + $tpin + 1.5n
      let ts2 = ts + 0.2n
      meas tran va0 avg v(qa0) from=$&ts to=$&ts2 > /dev/null
      meas tran va1 avg v(qa1) from=$&ts to=$&ts2 > /dev/null
      meas tran va2 avg v(qa2) from=$&ts to=$&ts2 > /dev/null
      meas tran va3 avg v(qa3) from=$&ts to=$&ts2 > /dev/null
      meas tran vb0 avg v(qb0) from=$&ts to=$&ts2 > /dev/null
      meas tran vb1 avg v(qb1) from=$&ts to=$&ts2 > /dev/null
      meas tran vb2 avg v(qb2) from=$&ts to=$&ts2 > /dev/null
      meas tran vb3 avg v(qb3) from=$&ts to=$&ts2 > /dev/null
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
        let idx = k - 5 + i
        if got[i] ne pa[idx]
          let bad = bad + 1
        end
        if got[i + 4] ne pb[idx]
          let bad = bad + 1
        end
        let i = i + 1
      end
    else
      if gb gt half
        let bad = bad + 1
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

echo "demux_errors = $errors"
echo "demux_ck2_delay_ps = $ck2delay"
echo "demux_ck4_delay_ps = $ck4delay"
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
