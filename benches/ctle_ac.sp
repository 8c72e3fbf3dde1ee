CTLE gain, peaking, level linearity and delay through pad and termination
.include circuits/rx_front.sp
.include circuits/vref_gen.sp

.param pk0=1 pk1=1
.csparam vddval={vdd}
.csparam clockhigh={vddtx/2}

vdd vdd 0 {vdd}
vss vss 0 0

* forwarded clock held with ckp high, so vref is its common mode
vckp ckpsrc 0 {vddtx/2}
rckp ckpsrc ckp 50
xtermp ckp vss rx_term
vckn cknsrc 0 0
rckn cknsrc ckn 50
xtermn ckn vss rx_term
xvref ckp ckn vref vss vref_gen

* data line from a 50 ohm source at the mid level, with a step for the delay
vdata datasrc 0 dc {vddtx/4} ac 1 pulse({vddtx/4} {vddtx/2} 1n 40p 40p 3n 8n)
rdata datasrc line 50
xfront line vref outp outn pk0 pk1 cal core vdd vss rx_front

* static controls
vpk0 pk0src 0 {pk0*vdd}
rpk0 pk0src pk0 1k
vpk1 pk1src 0 {pk1*vdd}
rpk1 pk1src pk1 1k
vcal calsrc 0 0
rcal calsrc cal 1k

* saturation probes
* The drawn CTLE is simulated finger by finger under new instance names, so each pair and
* tail device is copied by a one-finger probe biased from its own nodes, and the probe's
* vds and vdss stand for the device's.
.subckt vdss_probe d g s b w=1u l=0.13u
edrain drain 0 d s 1
egate gate 0 g s 1
ebody body 0 b s 1
xm drain gate 0 body sg13_lv_pmos w={w} l={l}
.ends
xprobe_pinn xfront.xctle.midn xfront.xctle.gate xfront.xctle.srcn vdd vdss_probe w=3.4u l=0.13u
xprobe_pinp xfront.xctle.midp vref xfront.xctle.srcp vdd vdss_probe w=3.4u l=0.13u
xprobe_ptn xfront.xctle.srcn xfront.xctle.tail1bias vdd vdd vdss_probe w=10u l=0.3u
xprobe_ptp xfront.xctle.srcp xfront.xctle.tail1bias vdd vdd vdss_probe w=10u l=0.3u
xprobe_p2n outn xfront.xctle.midp xfront.xctle.src2n vdd vdss_probe w=3.33u l=0.13u
xprobe_p2p outp xfront.xctle.midn xfront.xctle.src2p vdd vdss_probe w=3.33u l=0.13u
xprobe_pt2n xfront.xctle.src2n xfront.xctle.tailbias vdd vdd vdss_probe w=10u l=0.3u
xprobe_pt2p xfront.xctle.src2p xfront.xctle.tailbias vdd vdd vdss_probe w=10u l=0.3u

* six slicer inputs and wire on each output
xloadp outp vss cparasitic c=85f
xloadn outn vss cparasitic c=85f

.control
set num_threads=1
set wr_singlescale

op
let outcm_mv = 1000 * (v(outp) + v(outn)) / 2
let power_mw = -1000 * i(vdd) * $&vddval
echo "ctle_out_cm_mv = $&outcm_mv"
echo "ctle_power_mw = $&power_mw"

* level linearity, line swept from 0 to 0.33 V with vref at 0.15 V
alter vckp dc = 0.6
save all @n.xprobe_pinn.xm.nsg13_lv_pmos[vds] @n.xprobe_pinn.xm.nsg13_lv_pmos[vdss] @n.xprobe_pinp.xm.nsg13_lv_pmos[vds] @n.xprobe_pinp.xm.nsg13_lv_pmos[vdss] @n.xprobe_ptn.xm.nsg13_lv_pmos[vds] @n.xprobe_ptn.xm.nsg13_lv_pmos[vdss] @n.xprobe_ptp.xm.nsg13_lv_pmos[vds] @n.xprobe_ptp.xm.nsg13_lv_pmos[vdss]
save @n.xprobe_p2n.xm.nsg13_lv_pmos[vds] @n.xprobe_p2n.xm.nsg13_lv_pmos[vdss] @n.xprobe_p2p.xm.nsg13_lv_pmos[vds] @n.xprobe_p2p.xm.nsg13_lv_pmos[vdss] @n.xprobe_pt2n.xm.nsg13_lv_pmos[vds] @n.xprobe_pt2n.xm.nsg13_lv_pmos[vdss] @n.xprobe_pt2p.xm.nsg13_lv_pmos[vds] @n.xprobe_pt2p.xm.nsg13_lv_pmos[vdss]
dc vdata -0.02 0.68 0.001
alter vckp dc = $&clockhigh
let line = v(core)
let diff = v(outp) - v(outn)
wrdata ctle_levels.txt line diff v(vref)

* saturation margin of the pair and tails over the input range
let in_range = (line ge 0) & (line le 0.33)
let margin = 10
let device_margin = vecmin(@n.xprobe_pinn.xm.nsg13_lv_pmos[vds] - @n.xprobe_pinn.xm.nsg13_lv_pmos[vdss] + 10 * (1 - in_range))
if device_margin < margin
  let margin = device_margin
end
let device_margin = vecmin(@n.xprobe_pinp.xm.nsg13_lv_pmos[vds] - @n.xprobe_pinp.xm.nsg13_lv_pmos[vdss] + 10 * (1 - in_range))
if device_margin < margin
  let margin = device_margin
end
let device_margin = vecmin(@n.xprobe_ptn.xm.nsg13_lv_pmos[vds] - @n.xprobe_ptn.xm.nsg13_lv_pmos[vdss] + 10 * (1 - in_range))
if device_margin < margin
  let margin = device_margin
end
let device_margin = vecmin(@n.xprobe_ptp.xm.nsg13_lv_pmos[vds] - @n.xprobe_ptp.xm.nsg13_lv_pmos[vdss] + 10 * (1 - in_range))
if device_margin < margin
  let margin = device_margin
end
let device_margin = vecmin(@n.xprobe_p2n.xm.nsg13_lv_pmos[vds] - @n.xprobe_p2n.xm.nsg13_lv_pmos[vdss] + 10 * (1 - in_range))
if device_margin < margin
  let margin = device_margin
end
let device_margin = vecmin(@n.xprobe_p2p.xm.nsg13_lv_pmos[vds] - @n.xprobe_p2p.xm.nsg13_lv_pmos[vdss] + 10 * (1 - in_range))
if device_margin < margin
  let margin = device_margin
end
let device_margin = vecmin(@n.xprobe_pt2n.xm.nsg13_lv_pmos[vds] - @n.xprobe_pt2n.xm.nsg13_lv_pmos[vdss] + 10 * (1 - in_range))
if device_margin < margin
  let margin = device_margin
end
let device_margin = vecmin(@n.xprobe_pt2p.xm.nsg13_lv_pmos[vds] - @n.xprobe_pt2p.xm.nsg13_lv_pmos[vdss] + 10 * (1 - in_range))
if device_margin < margin
  let margin = device_margin
end
if margin < 10
  let margin_mv = 1000 * margin
  echo "ctle_saturation_margin_mv = $&margin_mv"
end

* offset, the differential output with the line at vref
let reference = mean(v(vref))
let above = line ge reference
let line_hi = vecmin(line + 10 * (1 - above))
let line_lo = vecmax(line - 10 * above)
let diff_hi = vecmin(diff + 10 * (1 - above))
let diff_lo = vecmax(diff - 10 * above)
if ( line_hi > line_lo & line_hi < 1 & line_lo > -1 )
  let offset_mv = 1000 * (diff_lo + (diff_hi - diff_lo) * (reference - line_lo) / (line_hi - line_lo))
  echo "ctle_offset_mv = $&offset_mv"
end

* smallest over largest step between the four line levels
let step_small = 1
let step_large = 0
let level = 0
let previous = 0
while level < 4
  let target = 0.1 * level
  let above = line ge target
  let line_hi = vecmin(line + 10 * (1 - above))
  let line_lo = vecmax(line - 10 * above)
  let diff_hi = vecmin(diff + 10 * (1 - above))
  let diff_lo = vecmax(diff - 10 * above)
  let at_level = diff_lo + (diff_hi - diff_lo) * (target - line_lo) / (line_hi - line_lo)
  if level > 0
    let step = at_level - previous
    if step < step_small
      let step_small = step
    end
    if step > step_large
      let step_large = step
    end
  end
  let previous = at_level
  let level = level + 1
end
if ( step_small > 0 & step_large > 0 )
  let level_ratio = step_small / step_large
  echo "ctle_level_ratio = $&level_ratio"
end

* gain from the line at the pad core to the differential output
ac dec 200 1e6 20e9
let gain = mag((v(outp) - v(outn)) / v(core))
let gain_db = db(gain)
let response = (v(outp) - v(outn)) / v(core)
wrdata ctle_gain.txt response
let freq = real(frequency)
let dc_gain = gain[0]
let gain_max = vecmax(gain)
let peak_ghz = vecmax(freq * (gain ge gain_max)) / 1e9
ac lin 1 1e9 1e9
let gain_1g = vecmax(mag((v(outp) - v(outn)) / v(core)))
let dc_gain = ac1.dc_gain
let peak_ghz = ac1.peak_ghz
if ( dc_gain > 0 & gain_1g > 0 & peak_ghz > 0 )
  let peaking = 20 * log10(gain_1g / dc_gain)
  echo "ctle_dc_gain = $&dc_gain"
  echo "ctle_peaking_db = $&peaking"
  echo "ctle_peak_freq_ghz = $&peak_ghz"
end

* step of the line from the mid level to the top level at 1 ns
tran 1p 2.5n
let t = time
let diff = v(outp) - v(outn)
let before = (t gt 0.9n) & (t lt 1n)
let after = t gt 2.3n
let line_half = (mean(v(core) * before) / mean(before) + mean(v(core) * after) / mean(after)) / 2
let diff_half = (mean(diff * before) / mean(before) + mean(diff * after) / mean(after)) / 2
let t_line = vecmin(t + 1 * ((v(core) lt line_half) | (t lt 1n)))
let t_out = vecmin(t + 1 * ((diff lt diff_half) | (t lt 1n)))
if ( t_out > t_line & t_out < 2.5n )
  let delay_ps = (t_out - t_line) * 1e12
  echo "ctle_delay_ps = $&delay_ps"
end
wrdata ctle_step.txt v(core) diff
.endc
.end
