.subckt demux4 d ck ck2 ck4 q0 q1 q2 q3 vdd vss
* local clock pair
xpk1 ckn ck vdd vdd sg13_lv_pmos w=4u l=0.13u $ 12 ff on the lane clock
xnk1 ckn ck vss vss sg13_lv_nmos w=2u l=0.13u
xpk2 ckp ckn vdd vdd sg13_lv_pmos w=8u l=0.13u $ each clock phase sees about 80 ff of transmission gates
xnk2 ckp ckn vss vss sg13_lv_nmos w=4u l=0.13u
xwckn ckn vss cparasitic c=3f
xwckp ckp vss cparasitic c=4f

* ck2 and ck4 held while ck is low, so on ckb an edge from the divider on cka waits
* for the next rising edge and has a full cycle to reach the enable
* on cka the latch is open and the divider's own delay keeps the enable clear of hold
xnl2i ck2 ckp l2 vss sg13_lv_nmos w=0.5u l=0.13u
xpl2i ck2 ckn l2 vdd sg13_lv_pmos w=1u l=0.13u
xpl2a l2b l2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnl2a l2b l2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpl2f l2f l2b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnl2f l2f l2b vss vss sg13_lv_nmos w=0.3u l=0.13u
xnl2h l2f ckn l2 vss sg13_lv_nmos w=0.3u l=0.13u
xpl2h l2f ckp l2 vdd sg13_lv_pmos w=0.5u l=0.13u
xnl4i ck4 ckp l4 vss sg13_lv_nmos w=0.5u l=0.13u
xpl4i ck4 ckn l4 vdd sg13_lv_pmos w=1u l=0.13u
xpl4a l4b l4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnl4a l4b l4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpl4f l4f l4b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnl4f l4f l4b vss vss sg13_lv_nmos w=0.3u l=0.13u
xnl4h l4f ckn l4 vss sg13_lv_nmos w=0.3u l=0.13u
xpl4h l4f ckp l4 vdd sg13_lv_pmos w=0.5u l=0.13u

* load enable while both retimed clocks are high, one ck cycle in four
* the nand reads the latch nodes directly to save a gate in the enable path
xpe1 enb l2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xpe2 enb l4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xne1 enb l2 ne vss sg13_lv_nmos w=1.5u l=0.13u
xne2 ne l4 vss vss sg13_lv_nmos w=1.5u l=0.13u
xpen en enb vdd vdd sg13_lv_pmos w=3u l=0.13u $ eight mux gates
xnen en enb vss vss sg13_lv_nmos w=1.5u l=0.13u

* shift register on ck, s0 newest
* static master-slave flops with small devices, and feedback weaker than the input gate
xnf0mi d ckn f0m vss sg13_lv_nmos w=0.5u l=0.13u
xpf0mi d ckp f0m vdd sg13_lv_pmos w=1u l=0.13u
xpf0ma f0mb f0m vdd vdd sg13_lv_pmos w=1u l=0.13u
xnf0ma f0mb f0m vss vss sg13_lv_nmos w=0.5u l=0.13u
xpf0mf f0mf f0mb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnf0mf f0mf f0mb vss vss sg13_lv_nmos w=0.3u l=0.13u
xnf0mh f0mf ckp f0m vss sg13_lv_nmos w=0.3u l=0.13u
xpf0mh f0mf ckn f0m vdd sg13_lv_pmos w=0.5u l=0.13u
xnf0si f0mb ckp f0s vss sg13_lv_nmos w=0.5u l=0.13u
xpf0si f0mb ckn f0s vdd sg13_lv_pmos w=1u l=0.13u
xpf0sa s0 f0s vdd vdd sg13_lv_pmos w=1u l=0.13u
xnf0sa s0 f0s vss vss sg13_lv_nmos w=0.5u l=0.13u
xpf0sf f0sf s0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnf0sf f0sf s0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xnf0sh f0sf ckn f0s vss sg13_lv_nmos w=0.3u l=0.13u
xpf0sh f0sf ckp f0s vdd sg13_lv_pmos w=0.5u l=0.13u

xnf1mi s0 ckn f1m vss sg13_lv_nmos w=0.5u l=0.13u
xpf1mi s0 ckp f1m vdd sg13_lv_pmos w=1u l=0.13u
xpf1ma f1mb f1m vdd vdd sg13_lv_pmos w=1u l=0.13u
xnf1ma f1mb f1m vss vss sg13_lv_nmos w=0.5u l=0.13u
xpf1mf f1mf f1mb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnf1mf f1mf f1mb vss vss sg13_lv_nmos w=0.3u l=0.13u
xnf1mh f1mf ckp f1m vss sg13_lv_nmos w=0.3u l=0.13u
xpf1mh f1mf ckn f1m vdd sg13_lv_pmos w=0.5u l=0.13u
xnf1si f1mb ckp f1s vss sg13_lv_nmos w=0.5u l=0.13u
xpf1si f1mb ckn f1s vdd sg13_lv_pmos w=1u l=0.13u
xpf1sa s1 f1s vdd vdd sg13_lv_pmos w=1u l=0.13u
xnf1sa s1 f1s vss vss sg13_lv_nmos w=0.5u l=0.13u
xpf1sf f1sf s1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnf1sf f1sf s1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xnf1sh f1sf ckn f1s vss sg13_lv_nmos w=0.3u l=0.13u
xpf1sh f1sf ckp f1s vdd sg13_lv_pmos w=0.5u l=0.13u

xnf2mi s1 ckn f2m vss sg13_lv_nmos w=0.5u l=0.13u
xpf2mi s1 ckp f2m vdd sg13_lv_pmos w=1u l=0.13u
xpf2ma f2mb f2m vdd vdd sg13_lv_pmos w=1u l=0.13u
xnf2ma f2mb f2m vss vss sg13_lv_nmos w=0.5u l=0.13u
xpf2mf f2mf f2mb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnf2mf f2mf f2mb vss vss sg13_lv_nmos w=0.3u l=0.13u
xnf2mh f2mf ckp f2m vss sg13_lv_nmos w=0.3u l=0.13u
xpf2mh f2mf ckn f2m vdd sg13_lv_pmos w=0.5u l=0.13u
xnf2si f2mb ckp f2s vss sg13_lv_nmos w=0.5u l=0.13u
xpf2si f2mb ckn f2s vdd sg13_lv_pmos w=1u l=0.13u
xpf2sa s2 f2s vdd vdd sg13_lv_pmos w=1u l=0.13u
xnf2sa s2 f2s vss vss sg13_lv_nmos w=0.5u l=0.13u
xpf2sf f2sf s2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnf2sf f2sf s2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xnf2sh f2sf ckn f2s vss sg13_lv_nmos w=0.3u l=0.13u
xpf2sh f2sf ckp f2s vdd sg13_lv_pmos w=0.5u l=0.13u

xnf3mi s2 ckn f3m vss sg13_lv_nmos w=0.5u l=0.13u
xpf3mi s2 ckp f3m vdd sg13_lv_pmos w=1u l=0.13u
xpf3ma f3mb f3m vdd vdd sg13_lv_pmos w=1u l=0.13u
xnf3ma f3mb f3m vss vss sg13_lv_nmos w=0.5u l=0.13u
xpf3mf f3mf f3mb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnf3mf f3mf f3mb vss vss sg13_lv_nmos w=0.3u l=0.13u
xnf3mh f3mf ckp f3m vss sg13_lv_nmos w=0.3u l=0.13u
xpf3mh f3mf ckn f3m vdd sg13_lv_pmos w=0.5u l=0.13u
xnf3si f3mb ckp f3s vss sg13_lv_nmos w=0.5u l=0.13u
xpf3si f3mb ckn f3s vdd sg13_lv_pmos w=1u l=0.13u
xpf3sa s3 f3s vdd vdd sg13_lv_pmos w=1u l=0.13u
xnf3sa s3 f3s vss vss sg13_lv_nmos w=0.5u l=0.13u
xpf3sf f3sf s3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnf3sf f3sf s3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xnf3sh f3sf ckn f3s vss sg13_lv_nmos w=0.3u l=0.13u
xpf3sh f3sf ckp f3s vdd sg13_lv_pmos w=0.5u l=0.13u

* output register, loads s3 to s0 into q0 to q3 when enabled, else holds
xno0l s3 en o0d vss sg13_lv_nmos w=0.5u l=0.13u
xpo0l s3 enb o0d vdd sg13_lv_pmos w=1u l=0.13u
xno0h q0 enb o0d vss sg13_lv_nmos w=0.5u l=0.13u
xpo0h q0 en o0d vdd sg13_lv_pmos w=1u l=0.13u
xno0mi o0d ckn o0m vss sg13_lv_nmos w=0.5u l=0.13u
xpo0mi o0d ckp o0m vdd sg13_lv_pmos w=1u l=0.13u
xpo0ma o0mb o0m vdd vdd sg13_lv_pmos w=1u l=0.13u
xno0ma o0mb o0m vss vss sg13_lv_nmos w=0.5u l=0.13u
xpo0mf o0mf o0mb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xno0mf o0mf o0mb vss vss sg13_lv_nmos w=0.3u l=0.13u
xno0mh o0mf ckp o0m vss sg13_lv_nmos w=0.3u l=0.13u
xpo0mh o0mf ckn o0m vdd sg13_lv_pmos w=0.5u l=0.13u
xno0si o0mb ckp o0s vss sg13_lv_nmos w=0.5u l=0.13u
xpo0si o0mb ckn o0s vdd sg13_lv_pmos w=1u l=0.13u
xpo0sa q0 o0s vdd vdd sg13_lv_pmos w=1u l=0.13u
xno0sa q0 o0s vss vss sg13_lv_nmos w=0.5u l=0.13u
xpo0sf o0sf q0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xno0sf o0sf q0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xno0sh o0sf ckn o0s vss sg13_lv_nmos w=0.3u l=0.13u
xpo0sh o0sf ckp o0s vdd sg13_lv_pmos w=0.5u l=0.13u

xno1l s2 en o1d vss sg13_lv_nmos w=0.5u l=0.13u
xpo1l s2 enb o1d vdd sg13_lv_pmos w=1u l=0.13u
xno1h q1 enb o1d vss sg13_lv_nmos w=0.5u l=0.13u
xpo1h q1 en o1d vdd sg13_lv_pmos w=1u l=0.13u
xno1mi o1d ckn o1m vss sg13_lv_nmos w=0.5u l=0.13u
xpo1mi o1d ckp o1m vdd sg13_lv_pmos w=1u l=0.13u
xpo1ma o1mb o1m vdd vdd sg13_lv_pmos w=1u l=0.13u
xno1ma o1mb o1m vss vss sg13_lv_nmos w=0.5u l=0.13u
xpo1mf o1mf o1mb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xno1mf o1mf o1mb vss vss sg13_lv_nmos w=0.3u l=0.13u
xno1mh o1mf ckp o1m vss sg13_lv_nmos w=0.3u l=0.13u
xpo1mh o1mf ckn o1m vdd sg13_lv_pmos w=0.5u l=0.13u
xno1si o1mb ckp o1s vss sg13_lv_nmos w=0.5u l=0.13u
xpo1si o1mb ckn o1s vdd sg13_lv_pmos w=1u l=0.13u
xpo1sa q1 o1s vdd vdd sg13_lv_pmos w=1u l=0.13u
xno1sa q1 o1s vss vss sg13_lv_nmos w=0.5u l=0.13u
xpo1sf o1sf q1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xno1sf o1sf q1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xno1sh o1sf ckn o1s vss sg13_lv_nmos w=0.3u l=0.13u
xpo1sh o1sf ckp o1s vdd sg13_lv_pmos w=0.5u l=0.13u

xno2l s1 en o2d vss sg13_lv_nmos w=0.5u l=0.13u
xpo2l s1 enb o2d vdd sg13_lv_pmos w=1u l=0.13u
xno2h q2 enb o2d vss sg13_lv_nmos w=0.5u l=0.13u
xpo2h q2 en o2d vdd sg13_lv_pmos w=1u l=0.13u
xno2mi o2d ckn o2m vss sg13_lv_nmos w=0.5u l=0.13u
xpo2mi o2d ckp o2m vdd sg13_lv_pmos w=1u l=0.13u
xpo2ma o2mb o2m vdd vdd sg13_lv_pmos w=1u l=0.13u
xno2ma o2mb o2m vss vss sg13_lv_nmos w=0.5u l=0.13u
xpo2mf o2mf o2mb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xno2mf o2mf o2mb vss vss sg13_lv_nmos w=0.3u l=0.13u
xno2mh o2mf ckp o2m vss sg13_lv_nmos w=0.3u l=0.13u
xpo2mh o2mf ckn o2m vdd sg13_lv_pmos w=0.5u l=0.13u
xno2si o2mb ckp o2s vss sg13_lv_nmos w=0.5u l=0.13u
xpo2si o2mb ckn o2s vdd sg13_lv_pmos w=1u l=0.13u
xpo2sa q2 o2s vdd vdd sg13_lv_pmos w=1u l=0.13u
xno2sa q2 o2s vss vss sg13_lv_nmos w=0.5u l=0.13u
xpo2sf o2sf q2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xno2sf o2sf q2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xno2sh o2sf ckn o2s vss sg13_lv_nmos w=0.3u l=0.13u
xpo2sh o2sf ckp o2s vdd sg13_lv_pmos w=0.5u l=0.13u

xno3l s0 en o3d vss sg13_lv_nmos w=0.5u l=0.13u
xpo3l s0 enb o3d vdd sg13_lv_pmos w=1u l=0.13u
xno3h q3 enb o3d vss sg13_lv_nmos w=0.5u l=0.13u
xpo3h q3 en o3d vdd sg13_lv_pmos w=1u l=0.13u
xno3mi o3d ckn o3m vss sg13_lv_nmos w=0.5u l=0.13u
xpo3mi o3d ckp o3m vdd sg13_lv_pmos w=1u l=0.13u
xpo3ma o3mb o3m vdd vdd sg13_lv_pmos w=1u l=0.13u
xno3ma o3mb o3m vss vss sg13_lv_nmos w=0.5u l=0.13u
xpo3mf o3mf o3mb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xno3mf o3mf o3mb vss vss sg13_lv_nmos w=0.3u l=0.13u
xno3mh o3mf ckp o3m vss sg13_lv_nmos w=0.3u l=0.13u
xpo3mh o3mf ckn o3m vdd sg13_lv_pmos w=0.5u l=0.13u
xno3si o3mb ckp o3s vss sg13_lv_nmos w=0.5u l=0.13u
xpo3si o3mb ckn o3s vdd sg13_lv_pmos w=1u l=0.13u
xpo3sa q3 o3s vdd vdd sg13_lv_pmos w=1u l=0.13u
xno3sa q3 o3s vss vss sg13_lv_nmos w=0.5u l=0.13u
xpo3sf o3sf q3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xno3sf o3sf q3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xno3sh o3sf ckn o3s vss sg13_lv_nmos w=0.3u l=0.13u
xpo3sh o3sf ckp o3s vdd sg13_lv_pmos w=0.5u l=0.13u

xws0 s0 vss cparasitic c=2f
xws1 s1 vss cparasitic c=2f
xws2 s2 vss cparasitic c=2f
xws3 s3 vss cparasitic c=2f
xwen en vss cparasitic c=2f
xwenb enb vss cparasitic c=2f
xwq0 q0 vss cparasitic c=3f
xwq1 q1 vss cparasitic c=3f
xwq2 q2 vss cparasitic c=3f
xwq3 q3 vss cparasitic c=3f
.ends
