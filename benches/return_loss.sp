Receiver input return loss through pad, termination and CTLE input
.include circuits/rx_front.sp
.include circuits/vref_gen.sp

.param pk0=1 pk1=1

vdd vdd 0 {vdd}
vss vss 0 0

* forwarded clock held with ckp high for the reference bias
vckp ckpsrc 0 {vddtx/2}
rckp ckpsrc ckp 50
xtermp ckp vss rx_term
vckn cknsrc 0 0
rckn cknsrc ckn 50
xtermn ckn vss rx_term
xvref ckp ckn vref vss vref_gen

* 50 ohm port at the mid level
vport portsrc 0 dc {vddtx/4} ac 1
rport portsrc line 50
xfront line vref outp outn pk0 pk1 cal core vdd vss rx_front
xloadp outp vss cparasitic c=85f
xloadn outn vss cparasitic c=85f

* the same port into pad and termination alone, for the CTLE share
vbare baresrc 0 dc {vddtx/4} ac 1
rbare baresrc bareline 50
xbarepad bareline barecore vdd vss pad
xbareterm barecore vss rx_term

* static controls, series switch closed
vpk0 pk0src 0 {pk0*vdd}
rpk0 pk0src pk0 1k
vpk1 pk1src 0 {pk1*vdd}
rpk1 pk1src pk1 1k
vcal calsrc 0 0
rcal calsrc cal 1k

.control
set num_threads=1
set wr_singlescale

ac dec 40 1e7 1e9
let freq = real(frequency)
let zin = v(line) / ((v(portsrc) - v(line)) / 50)
let zbare = v(bareline) / ((v(baresrc) - v(bareline)) / 50)
let s11 = (zin - 50) / (zin + 50)
let rl = -db(s11)
let zin_re = real(zin)
let zin_im = imag(zin)
wrdata return_loss.txt zin
let worst = vecmin(rl)
let cin_ctle = imag(1 / zin - 1 / zbare) / (2 * pi * freq)
let cin_ff = 1e15 * cin_ctle[length(freq) - 1]
let cin_total = imag(1 / zin) / (2 * pi * freq)
let cin_total_ff = 1e15 * cin_total[length(freq) - 1]
if worst > 0
  echo "return_loss_db = $&worst"
end
if cin_ff > 0
  echo "ctle_input_cap_ff = $&cin_ff"
  echo "rx_input_cap_ff = $&cin_total_ff"
end
.endc
.end
