ELAM package channel, s-parameters and pulse response

.include channel/data_channel.sp
.include channel/clock_channel.sp

* victim driven, also carries the transient pulse
vsv sv 0 dc 0 ac 1 pulse(0 0.3 100p 30p 30p 470p 10n)
rsv sv v1_v_in 50
r1ai v1_a_in 0 50
r1bi v1_b_in 0 50
r1ao v1_a_out 0 50
r1vo v1_v_out 0 50
r1bo v1_b_out 0 50
xvictim v1_a_in v1_v_in v1_b_in v1_a_out v1_v_out v1_b_out data_channel

* neighbour a driven
vsa sa 0 dc 0 ac 1
rsa sa v2_a_in 50
r2vi v2_v_in 0 50
r2bi v2_b_in 0 50
r2ao v2_a_out 0 50
r2vo v2_v_out 0 50
r2bo v2_b_out 0 50
xneighbour_a v2_a_in v2_v_in v2_b_in v2_a_out v2_v_out v2_b_out data_channel

* neighbour b driven
vsb sb 0 dc 0 ac 1
rsb sb v3_b_in 50
r3ai v3_a_in 0 50
r3vi v3_v_in 0 50
r3ao v3_a_out 0 50
r3vo v3_v_out 0 50
r3bo v3_b_out 0 50
xneighbour_b v3_a_in v3_v_in v3_b_in v3_a_out v3_v_out v3_b_out data_channel

* clock pair driven differentially
vsp sp 0 dc 0 ac 1
vsn sn 0 dc 0 ac 1 180
rsp sp ck_p_in 50
rsn sn ck_n_in 50
rpo ck_p_out 0 50
rno ck_n_out 0 50
xclock ck_p_in ck_n_in ck_p_out ck_n_out clock_channel

.control
set num_threads=1
set wr_singlescale

ac dec 100 10meg 10g
let s21 = 2*v(v1_v_out)
let fext_a = 2*v(v2_v_out)
let fext_b = 2*v(v3_v_out)
let next_a = 2*v(v2_v_in)
let sdd21 = v(ck_p_out) - v(ck_n_out)
let loss_db = -db(s21)
let fext_a_db = db(fext_a)
let fext_b_db = db(fext_b)
let next_db = db(next_a)
let clock_loss_db = -db(sdd21)
let phase = cph(s21)
meas ac loss_1g find loss_db at=1e9 > /dev/null
meas ac fext_a_1g find fext_a_db at=1e9 > /dev/null
meas ac fext_b_1g find fext_b_db at=1e9 > /dev/null
meas ac next_1g find next_db at=1e9 > /dev/null
meas ac clock_loss_1g find clock_loss_db at=1e9 > /dev/null
meas ac phase_1g find phase at=1e9 > /dev/null
let channel_delay_ps = -phase_1g/(2*pi*1e9)*1e12
let channel_fext_db = fext_a_1g
if fext_b_1g < fext_a_1g
  let channel_fext_db = fext_b_1g
end
echo "channel_loss_db = $&loss_1g"
echo "channel_fext_a_db = $&fext_a_1g"
echo "channel_fext_b_db = $&fext_b_1g"
echo "channel_fext_db = $&channel_fext_db"
echo "channel_next_db = $&next_1g"
echo "clock_channel_loss_db = $&clock_loss_1g"
echo "channel_delay_ps = $&channel_delay_ps"
wrdata channel_s.txt s21 fext_a fext_b

tran 1p 4n
meas tran pulse_peak max v(v1_v_out) > /dev/null
let half_peak = pulse_peak/2
meas tran launch when v(sv)=0.15 rise=1 > /dev/null
meas tran arrival when v(v1_v_out)=half_peak rise=1 > /dev/null
let channel_pulse_peak_mv = pulse_peak*1e3
let channel_pulse_delay_ps = (arrival - launch)*1e12
echo "channel_pulse_peak_mv = $&channel_pulse_peak_mv"
echo "channel_pulse_delay_ps = $&channel_pulse_delay_ps"
wrdata channel_pulse.txt v(sv) v(v1_v_in) v(v1_v_out) v(v1_a_out) v(v1_b_out)
.endc
.end
