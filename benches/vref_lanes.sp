Sixteen lanes on one forwarded-clock pair, fifteen switching together beside a quiet lane
.include circuits/rx_front.sp
.include circuits/vref_gen.sp

vdd vdd 0 {vdd}
vss vss 0 0
vpk pksrc 0 {vdd}
rpk pksrc pk 1k
vcal cal 0 0

* forwarded clock, complementary SST-like sources at 1 GHz from 1 ns
vckp ckpsrc 0 pulse(0 {vddtx/2} 1n 40p 40p 460p 1n)
rckp ckpsrc ckpline 50
vckn cknsrc 0 pulse(0 {vddtx/2} 1.5n 40p 40p 460p 1n)
rckn cknsrc cknline 50
xpadp ckpline ckp vdd vss pad
xpadn cknline ckn vdd vss pad
xtermp ckp vss rx_term
xtermn ckn vss rx_term
xclkwp ckp vss cparasitic c=30f
xclkwn ckn vss cparasitic c=30f

* lane 0 at the middle level, quiet
vdata0 datasrc0 0 {vddtx*0.144}
rdata0 datasrc0 line0 50
xvref0 ckp ckn vref0 vss vref_gen
xfront0 line0 vref0 outp0 outn0 pk pk cal core0 vdd vss rx_front
xloadp0 outp0 vss cparasitic c=85f
xloadn0 outn0 vss cparasitic c=85f

* lanes 1 to 15 rise together from level 0 to level 3 at 60 ns and fall at 70 ns
vdata1 datasrc1 0 pwl(0 0 60n 0 60.1n {vddtx*0.432} 70n {vddtx*0.432} 70.1n 0)
rdata1 datasrc1 line1 50
xvref1 ckp ckn vref1 vss vref_gen
xfront1 line1 vref1 outp1 outn1 pk pk cal core1 vdd vss rx_front
xloadp1 outp1 vss cparasitic c=85f
xloadn1 outn1 vss cparasitic c=85f
vdata2 datasrc2 0 pwl(0 0 60n 0 60.1n {vddtx*0.432} 70n {vddtx*0.432} 70.1n 0)
rdata2 datasrc2 line2 50
xvref2 ckp ckn vref2 vss vref_gen
xfront2 line2 vref2 outp2 outn2 pk pk cal core2 vdd vss rx_front
xloadp2 outp2 vss cparasitic c=85f
xloadn2 outn2 vss cparasitic c=85f
vdata3 datasrc3 0 pwl(0 0 60n 0 60.1n {vddtx*0.432} 70n {vddtx*0.432} 70.1n 0)
rdata3 datasrc3 line3 50
xvref3 ckp ckn vref3 vss vref_gen
xfront3 line3 vref3 outp3 outn3 pk pk cal core3 vdd vss rx_front
xloadp3 outp3 vss cparasitic c=85f
xloadn3 outn3 vss cparasitic c=85f
vdata4 datasrc4 0 pwl(0 0 60n 0 60.1n {vddtx*0.432} 70n {vddtx*0.432} 70.1n 0)
rdata4 datasrc4 line4 50
xvref4 ckp ckn vref4 vss vref_gen
xfront4 line4 vref4 outp4 outn4 pk pk cal core4 vdd vss rx_front
xloadp4 outp4 vss cparasitic c=85f
xloadn4 outn4 vss cparasitic c=85f
vdata5 datasrc5 0 pwl(0 0 60n 0 60.1n {vddtx*0.432} 70n {vddtx*0.432} 70.1n 0)
rdata5 datasrc5 line5 50
xvref5 ckp ckn vref5 vss vref_gen
xfront5 line5 vref5 outp5 outn5 pk pk cal core5 vdd vss rx_front
xloadp5 outp5 vss cparasitic c=85f
xloadn5 outn5 vss cparasitic c=85f
vdata6 datasrc6 0 pwl(0 0 60n 0 60.1n {vddtx*0.432} 70n {vddtx*0.432} 70.1n 0)
rdata6 datasrc6 line6 50
xvref6 ckp ckn vref6 vss vref_gen
xfront6 line6 vref6 outp6 outn6 pk pk cal core6 vdd vss rx_front
xloadp6 outp6 vss cparasitic c=85f
xloadn6 outn6 vss cparasitic c=85f
vdata7 datasrc7 0 pwl(0 0 60n 0 60.1n {vddtx*0.432} 70n {vddtx*0.432} 70.1n 0)
rdata7 datasrc7 line7 50
xvref7 ckp ckn vref7 vss vref_gen
xfront7 line7 vref7 outp7 outn7 pk pk cal core7 vdd vss rx_front
xloadp7 outp7 vss cparasitic c=85f
xloadn7 outn7 vss cparasitic c=85f
vdata8 datasrc8 0 pwl(0 0 60n 0 60.1n {vddtx*0.432} 70n {vddtx*0.432} 70.1n 0)
rdata8 datasrc8 line8 50
xvref8 ckp ckn vref8 vss vref_gen
xfront8 line8 vref8 outp8 outn8 pk pk cal core8 vdd vss rx_front
xloadp8 outp8 vss cparasitic c=85f
xloadn8 outn8 vss cparasitic c=85f
vdata9 datasrc9 0 pwl(0 0 60n 0 60.1n {vddtx*0.432} 70n {vddtx*0.432} 70.1n 0)
rdata9 datasrc9 line9 50
xvref9 ckp ckn vref9 vss vref_gen
xfront9 line9 vref9 outp9 outn9 pk pk cal core9 vdd vss rx_front
xloadp9 outp9 vss cparasitic c=85f
xloadn9 outn9 vss cparasitic c=85f
vdata10 datasrc10 0 pwl(0 0 60n 0 60.1n {vddtx*0.432} 70n {vddtx*0.432} 70.1n 0)
rdata10 datasrc10 line10 50
xvref10 ckp ckn vref10 vss vref_gen
xfront10 line10 vref10 outp10 outn10 pk pk cal core10 vdd vss rx_front
xloadp10 outp10 vss cparasitic c=85f
xloadn10 outn10 vss cparasitic c=85f
vdata11 datasrc11 0 pwl(0 0 60n 0 60.1n {vddtx*0.432} 70n {vddtx*0.432} 70.1n 0)
rdata11 datasrc11 line11 50
xvref11 ckp ckn vref11 vss vref_gen
xfront11 line11 vref11 outp11 outn11 pk pk cal core11 vdd vss rx_front
xloadp11 outp11 vss cparasitic c=85f
xloadn11 outn11 vss cparasitic c=85f
vdata12 datasrc12 0 pwl(0 0 60n 0 60.1n {vddtx*0.432} 70n {vddtx*0.432} 70.1n 0)
rdata12 datasrc12 line12 50
xvref12 ckp ckn vref12 vss vref_gen
xfront12 line12 vref12 outp12 outn12 pk pk cal core12 vdd vss rx_front
xloadp12 outp12 vss cparasitic c=85f
xloadn12 outn12 vss cparasitic c=85f
vdata13 datasrc13 0 pwl(0 0 60n 0 60.1n {vddtx*0.432} 70n {vddtx*0.432} 70.1n 0)
rdata13 datasrc13 line13 50
xvref13 ckp ckn vref13 vss vref_gen
xfront13 line13 vref13 outp13 outn13 pk pk cal core13 vdd vss rx_front
xloadp13 outp13 vss cparasitic c=85f
xloadn13 outn13 vss cparasitic c=85f
vdata14 datasrc14 0 pwl(0 0 60n 0 60.1n {vddtx*0.432} 70n {vddtx*0.432} 70.1n 0)
rdata14 datasrc14 line14 50
xvref14 ckp ckn vref14 vss vref_gen
xfront14 line14 vref14 outp14 outn14 pk pk cal core14 vdd vss rx_front
xloadp14 outp14 vss cparasitic c=85f
xloadn14 outn14 vss cparasitic c=85f
vdata15 datasrc15 0 pwl(0 0 60n 0 60.1n {vddtx*0.432} 70n {vddtx*0.432} 70.1n 0)
rdata15 datasrc15 line15 50
xvref15 ckp ckn vref15 vss vref_gen
xfront15 line15 vref15 outp15 outn15 pk pk cal core15 vdd vss rx_front
xloadp15 outp15 vss cparasitic c=85f
xloadn15 outn15 vss cparasitic c=85f

.control
set num_threads=1
tran 10p 80n
let t = time
let quiet = (t ge 50n) & (t le 60n)
let after = t ge 60n
let vref0_mv = 1000 * v(vref0)
let vref1_mv = 1000 * v(vref1)
let out0_mv = 1000 * (v(outp0) - v(outn0))

* levels over the ten clock periods before the step
let vref0_level = mean(vref0_mv * quiet) / mean(quiet)
let vref1_level = mean(vref1_mv * quiet) / mean(quiet)
let out0_level = mean(out0_mv * quiet) / mean(quiet)
let out0_ripple = vecmax(out0_mv * quiet - 1e4 * (1 - quiet)) - vecmin(out0_mv * quiet + 1e4 * (1 - quiet))

* largest moves once the fifteen lanes switch
let kick = vecmax(abs(vref0_mv - vref0_level) * after)
let own_kick = vecmax(abs(vref1_mv - vref1_level) * after)
let victim = vecmax(abs(out0_mv - out0_level) * after)

if ( vref0_level > 0 & vref1_level > 0 & out0_ripple ge 0 )
  echo "vref_lanes_kick_mv = $&kick"
  echo "vref_lanes_own_kick_mv = $&own_kick"
  echo "vref_lanes_victim_mv = $&victim"
  echo "vref_lanes_victim_ripple_mv = $&out0_ripple"
end
.endc
.end
