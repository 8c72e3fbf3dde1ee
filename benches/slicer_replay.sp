slicer replay of a lane run's slicer inputs and clock
.include circuits/slicer.sp
.include lane_replay.spice

.csparam stop_time={stop}

vsup vdd 0 {vdd}
vdut vddut 0 {vdd}

* code from the logic, bits from the run's parameters
vd0 c0 0 {d0*vdd}
vd1 c1 0 {d1*vdd}
vd2 c2 0 {d2*vdd}
vd3 c3 0 {d3*vdd}
vd4 c4 0 {d4*vdd}
vd5 c5 0 {d5*vdd}
vd6 c6 0 {d6*vdd}
vd7 c7 0 {d7*vdd}
xr0 c0 s0 0 rppd w=0.5u l=4u
xr1 c1 s1 0 rppd w=0.5u l=4u
xr2 c2 s2 0 rppd w=0.5u l=4u
xr3 c3 s3 0 rppd w=0.5u l=4u
xr4 c4 s4 0 rppd w=0.5u l=4u
xr5 c5 s5 0 rppd w=0.5u l=4u
xr6 c6 s6 0 rppd w=0.5u l=4u
xr7 c7 s7 0 rppd w=0.5u l=4u

* the recorded pin voltages already carry the ctle's output impedance and the kickback
* of all six slicers, so they reach the pins through a small resistance only
xrp rp inp 0 rppd w=2u l=1u
xrn rn inn 0 rppd w=2u l=1u
xrck rck ck 0 rppd w=2u l=1u

xdut inp inn ck s0 s1 s2 s3 s4 s5 s6 s7 q qb vddut 0 slicer

* the slicer's input of a thermometer decoder and wire
vlow lo 0 0
xdec lo q lo msb lsb vdd 0 therm_dec
xlq q 0 cparasitic c=3f
xlqb qb 0 cparasitic c=3f
xlmsb msb 0 cparasitic c=6f
xllsb lsb 0 cparasitic c=6f

.control
set num_threads=1
set wr_singlescale
tran 5p $&stop_time
wrdata replay_out.txt v(q)
let points = length(time)
echo "replay_points = $&points"
.endc
.end
