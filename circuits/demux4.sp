.subckt demux4 d ck ck2 ck4 q0 q1 q2 q3 vdd vss

* local clock
xpck ckn ck vdd vdd sg13_lv_pmos w=2u l=0.13u $ nine transmission gates and the load gate
xnck ckn ck vss vss sg13_lv_nmos w=1u l=0.13u
xwckn ckn vss cparasitic c=3f

* ck2 and ck4 retimed by latches open while ck is high, so they only move in that half
* on phase a the divider's edge passes at once, on phase b it waits for the rising edge
xnl2i ck2 ck l2 vss sg13_lv_nmos w=0.5u l=0.13u
xpl2i ck2 ckn l2 vdd sg13_lv_pmos w=1u l=0.13u
xpl2a l2n l2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnl2a l2n l2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpl2k l2 l2n vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ keeper, overdriven by the input gate
xnl2k l2 l2n vss vss sg13_lv_nmos w=0.15u l=0.5u
xnl4i ck4 ck l4 vss sg13_lv_nmos w=0.5u l=0.13u
xpl4i ck4 ckn l4 vdd sg13_lv_pmos w=1u l=0.13u
xpl4a l4n l4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnl4a l4n l4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpl4k l4 l4n vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xnl4k l4 l4n vss vss sg13_lv_nmos w=0.15u l=0.5u

* output latches open while ck is low in the cycle with ck2 low and ck4 high
* the retimed clocks only move while ck is high, so the gated clock has no glitch
* as long as the latches settle before the falling edge
xpg1 loadn l2n vdd vdd sg13_lv_pmos w=1u l=0.13u
xpg2 loadn l4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xpg3 loadn ckn vdd vdd sg13_lv_pmos w=1u l=0.13u
xng1 loadn ckn ng1 vss sg13_lv_nmos w=1.5u l=0.13u
xng2 ng1 l2n ng2 vss sg13_lv_nmos w=1.5u l=0.13u
xng3 ng2 l4 vss vss sg13_lv_nmos w=1.5u l=0.13u
xpld load loadn vdd vdd sg13_lv_pmos w=1u l=0.13u
xnld load loadn vss vss sg13_lv_nmos w=0.5u l=0.13u
xwload load vss cparasitic c=2f
xwloadn loadn vss cparasitic c=2f

* shift chain on ck, masters open while ck is low
* static latches with weak keepers, the input gate overdrives the keeper
xnm0i d ckn m0 vss sg13_lv_nmos w=0.5u l=0.13u
xpm0i d ck m0 vdd sg13_lv_pmos w=1u l=0.13u
xpm0a m0b m0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnm0a m0b m0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpm0k m0 m0b vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xnm0k m0 m0b vss vss sg13_lv_nmos w=0.15u l=0.5u
xns0i m0b ck s0n vss sg13_lv_nmos w=0.5u l=0.13u
xps0i m0b ckn s0n vdd sg13_lv_pmos w=1u l=0.13u
xps0a s0 s0n vdd vdd sg13_lv_pmos w=1u l=0.13u
xns0a s0 s0n vss vss sg13_lv_nmos w=0.5u l=0.13u
xps0k s0n s0 vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xns0k s0n s0 vss vss sg13_lv_nmos w=0.15u l=0.5u

xnm1i s0 ckn m1 vss sg13_lv_nmos w=0.5u l=0.13u
xpm1i s0 ck m1 vdd sg13_lv_pmos w=1u l=0.13u
xpm1a m1b m1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnm1a m1b m1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpm1k m1 m1b vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xnm1k m1 m1b vss vss sg13_lv_nmos w=0.15u l=0.5u
xns1i m1b ck s1n vss sg13_lv_nmos w=0.5u l=0.13u
xps1i m1b ckn s1n vdd sg13_lv_pmos w=1u l=0.13u
xps1a s1 s1n vdd vdd sg13_lv_pmos w=1u l=0.13u
xns1a s1 s1n vss vss sg13_lv_nmos w=0.5u l=0.13u
xps1k s1n s1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xns1k s1n s1 vss vss sg13_lv_nmos w=0.15u l=0.5u

xnm2i s1 ckn m2 vss sg13_lv_nmos w=0.5u l=0.13u
xpm2i s1 ck m2 vdd sg13_lv_pmos w=1u l=0.13u
xpm2a m2b m2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnm2a m2b m2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpm2k m2 m2b vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xnm2k m2 m2b vss vss sg13_lv_nmos w=0.15u l=0.5u
xns2i m2b ck s2n vss sg13_lv_nmos w=0.5u l=0.13u
xps2i m2b ckn s2n vdd sg13_lv_pmos w=1u l=0.13u
xps2a s2 s2n vdd vdd sg13_lv_pmos w=1u l=0.13u
xns2a s2 s2n vss vss sg13_lv_nmos w=0.5u l=0.13u
xps2k s2n s2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xns2k s2n s2 vss vss sg13_lv_nmos w=0.15u l=0.5u

xnm3i s2 ckn m3 vss sg13_lv_nmos w=0.5u l=0.13u
xpm3i s2 ck m3 vdd sg13_lv_pmos w=1u l=0.13u
xpm3a m3b m3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnm3a m3b m3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpm3k m3 m3b vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xnm3k m3 m3b vss vss sg13_lv_nmos w=0.15u l=0.5u

* output latches read the masters, which hold while ck is high, so the gated clock
* may close a few gates after the rising edge without a race
* the masters hold the complements, and q3 takes the newest symbol
xno3i m0b load o3 vss sg13_lv_nmos w=0.5u l=0.13u
xpo3i m0b loadn o3 vdd sg13_lv_pmos w=1u l=0.13u
xpo3a q3 o3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xno3a q3 o3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpo3k o3 q3 vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xno3k o3 q3 vss vss sg13_lv_nmos w=0.15u l=0.5u

xno2i m1b load o2 vss sg13_lv_nmos w=0.5u l=0.13u
xpo2i m1b loadn o2 vdd sg13_lv_pmos w=1u l=0.13u
xpo2a q2 o2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xno2a q2 o2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpo2k o2 q2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xno2k o2 q2 vss vss sg13_lv_nmos w=0.15u l=0.5u

xno1i m2b load o1 vss sg13_lv_nmos w=0.5u l=0.13u
xpo1i m2b loadn o1 vdd sg13_lv_pmos w=1u l=0.13u
xpo1a q1 o1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xno1a q1 o1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpo1k o1 q1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xno1k o1 q1 vss vss sg13_lv_nmos w=0.15u l=0.5u

xno0i m3b load o0 vss sg13_lv_nmos w=0.5u l=0.13u
xpo0i m3b loadn o0 vdd sg13_lv_pmos w=1u l=0.13u
xpo0a q0 o0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xno0a q0 o0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpo0k o0 q0 vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xno0k o0 q0 vss vss sg13_lv_nmos w=0.15u l=0.5u

xwm0b m0b vss cparasitic c=1f
xws0 s0 vss cparasitic c=1f
xwm1b m1b vss cparasitic c=1f
xws1 s1 vss cparasitic c=1f
xwm2b m2b vss cparasitic c=1f
xws2 s2 vss cparasitic c=1f
xwm3b m3b vss cparasitic c=1f
xwq0 q0 vss cparasitic c=3f
xwq1 q1 vss cparasitic c=3f
xwq2 q2 vss cparasitic c=3f
xwq3 q3 vss cparasitic c=3f
.ends
