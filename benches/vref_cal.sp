Reference from the forwarded clock, with the calibration switches toggled
.include circuits/rx_front.sp
.include circuits/vref_gen.sp

.param pk0=1 pk1=1

vdd vdd 0 {vdd}
vss vss 0 0

* forwarded clock, complementary SST-like sources at 1 GHz from 1 ns, both lines low before
vckp ckpsrc 0 pulse(0 {vddtx/2} 1n 40p 40p 460p 1n)
rckp ckpsrc ckpline 50
vckn cknsrc 0 pulse(0 {vddtx/2} 1.5n 40p 40p 460p 1n)
rckn cknsrc cknline 50
xpadp ckpline ckp vdd vss pad
xpadn cknline ckn vdd vss pad
xtermp ckp vss rx_term
xtermn ckn vss rx_term
* clock receiver gates and spine wire on each line
xclkwp ckp vss cparasitic c=30f
xclkwn ckn vss cparasitic c=30f

* this lane's reference and fifteen others on the same pair
xvref ckp ckn vref vss vref_gen
xvref1 ckp ckn vref1 vss vref_gen
xvref2 ckp ckn vref2 vss vref_gen
xvref3 ckp ckn vref3 vss vref_gen
xvref4 ckp ckn vref4 vss vref_gen
xvref5 ckp ckn vref5 vss vref_gen
xvref6 ckp ckn vref6 vss vref_gen
xvref7 ckp ckn vref7 vss vref_gen
xvref8 ckp ckn vref8 vss vref_gen
xvref9 ckp ckn vref9 vss vref_gen
xvref10 ckp ckn vref10 vss vref_gen
xvref11 ckp ckn vref11 vss vref_gen
xvref12 ckp ckn vref12 vss vref_gen
xvref13 ckp ckn vref13 vss vref_gen
xvref14 ckp ckn vref14 vss vref_gen
xvref15 ckp ckn vref15 vss vref_gen

* data line held at level 0, the largest step for the gate when cal rises
vdata datasrc 0 0
rdata datasrc line 50
xfront line vref outp outn pk0 pk1 cal core vdd vss rx_front
xloadp outp vss cparasitic c=85f
xloadn outn vss cparasitic c=85f

* a second data line at the middle level, for the reference's offset
vmid midsrc 0 {vddtx/4}
rmid midsrc midline 50
xmidpad midline midcore vdd vss pad
xmidterm midcore vss rx_term

* static peaking controls, cal high from 100 ns to 500 ns
vpk0 pk0src 0 {pk0*vdd}
rpk0 pk0src pk0 1k
vpk1 pk1src 0 {pk1*vdd}
rpk1 pk1src pk1 1k
vcal calsrc 0 pulse(0 {vdd} 100n 40p 40p 400n 1)
rcal calsrc cal 1k

.control
set num_threads=1

* steps of up to 200 ps between the clock edges, where vref moves only on its 5 ns
* time constant, and only the vectors the figures read
save v(vref) v(xfront.xctle.gate) v(midcore)
tran 10p 900n 0 200p
let t = time
let vref_mv = 1000 * v(vref)

* level before cal, averaged over whole clock periods
let before = (t ge 80n) & (t le 100n)
let level = mean(vref_mv * before) / mean(before)
let late = (t ge 90n) & (t le 100n)
let ripple = vecmax(vref_mv * late - 1e4 * (1 - late)) - vecmin(vref_mv * late + 1e4 * (1 - late))
let mid_mv = 1000 * mean(v(midcore) * before) / mean(before)
let offset = level - mid_mv

* settling from the first clock edge at 1 ns, the last time before cal that vref
* was more than 1 mV from its level
let outside = (abs(vref_mv - level) gt 1) & (t lt 100n)
let settle_ns = vecmax(t * outside) * 1e9 - 1

* largest move while cal switches and after
let during = t ge 100n
let disturbance = vecmax(abs(vref_mv - level) * during)

* gate error against vref at the end of the cal window
let calend = (t ge 495n) & (t le 500n)
let gate_error = 1000 * mean((v(xfront.xctle.gate) - v(vref)) * calend) / mean(calend)

if ( level > 0 & ripple ge 0 & settle_ns > 0 )
  echo "vref_mv = $&level"
  echo "vref_offset_mv = $&offset"
  echo "vref_ripple_mv = $&ripple"
  echo "vref_settle_ns = $&settle_ns"
  echo "vref_disturbance_mv = $&disturbance"
  echo "cal_gate_error_mv = $&gate_error"
end
.endc
.end
