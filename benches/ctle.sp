CTLE alone: peaking at 1 GHz over DC, behind the pad and termination
.include circuits/pad.sp
.include circuits/rx_term.sp
.include circuits/vref_gen.sp

* This configuration has no transmit supply of its own, so the line and the forwarded
* clock take their levels from vdd.
.param vddtx={vdd}

vdd vdd 0 {vdd}
vss vss 0 0

* reference from the forwarded clock's common mode, ckp held high
vckp ckpsrc 0 {vddtx/2}
rckp ckpsrc ckp 50
xtermp ckp vss rx_term
vckn cknsrc 0 0
rckn cknsrc ckn 50
xtermn ckn vss rx_term
xvref ckp ckn vref vss vref_gen

* line from a 50 ohm source at the mid level
vdata datasrc 0 dc {vddtx/4} ac 1
rdata datasrc line 50
xpad line core vdd vss pad
xterm core vss rx_term
xdut core vref outp outn pk0 pk1 cal vdd vss ctle

* peaking at its highest setting, calibration off
vpk0 pk0src 0 {vdd}
rpk0 pk0src pk0 1k
vpk1 pk1src 0 {vdd}
rpk1 pk1src pk1 1k
vcal calsrc 0 0
rcal calsrc cal 1k

* three slicers of each phase and their wire on each output
xloadp outp vss cparasitic c=85f
xloadn outn vss cparasitic c=85f

.control
set num_threads=1
ac lin 1 1e6 1e6
let dc_gain = mag((v(outp) - v(outn)) / v(core))
ac lin 1 1e9 1e9
let gain_1g = mag((v(outp) - v(outn)) / v(core))
let dc_gain = ac1.dc_gain
if ( dc_gain > 0 & gain_1g > 0 )
  let peaking = 20 * log10(gain_1g / dc_gain)
  echo "ctle_dc_gain = $&dc_gain"
  echo "ctle_peaking_db = $&peaking"
end
.endc
.end
