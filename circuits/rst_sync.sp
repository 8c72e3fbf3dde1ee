.subckt rst_sync ck rstb q vdd vss

* local clock and reset
xpck ckn ck vdd vdd sg13_lv_pmos w=1u l=0.13u
xnck ckn ck vss vss sg13_lv_nmos w=0.5u l=0.13u
xprs rst rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnrs rst rstb vss vss sg13_lv_nmos w=0.3u l=0.13u

* master, open while ck is low, cleared while rstb is low
xnmi rstb ckn m vss sg13_lv_nmos w=0.5u l=0.13u
xpmi rstb ck m vdd sg13_lv_pmos w=1u l=0.13u
xpma1 mb m vdd vdd sg13_lv_pmos w=1u l=0.13u
xpma2 mb rstb vdd vdd sg13_lv_pmos w=1u l=0.13u
xnma1 mb m mx vss sg13_lv_nmos w=1u l=0.13u
xnma2 mx rstb vss vss sg13_lv_nmos w=1u l=0.13u
xpmf mf mb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnmf mf mb vss vss sg13_lv_nmos w=0.3u l=0.13u
xnmh mf ck m vss sg13_lv_nmos w=0.3u l=0.13u
xpmh mf ckn m vdd sg13_lv_pmos w=0.5u l=0.13u

* slave, open while ck is high, cleared while rstb is low
xnsi mb ck s vss sg13_lv_nmos w=0.5u l=0.13u
xpsi mb ckn s vdd sg13_lv_pmos w=1u l=0.13u
xpsa1 sb s sp vdd sg13_lv_pmos w=2u l=0.13u
xpsa2 sp rst vdd vdd sg13_lv_pmos w=2u l=0.13u
xnsa1 sb s vss vss sg13_lv_nmos w=0.5u l=0.13u
xnsa2 sb rst vss vss sg13_lv_nmos w=0.5u l=0.13u
xpsf sf sb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnsf sf sb vss vss sg13_lv_nmos w=0.3u l=0.13u
xnsh sf ckn s vss sg13_lv_nmos w=0.3u l=0.13u
xpsh sf ck s vdd sg13_lv_pmos w=0.5u l=0.13u

* output, both dividers' reset pins and their wire
xpq1 qn sb vdd vdd sg13_lv_pmos w=1u l=0.13u
xnq1 qn sb vss vss sg13_lv_nmos w=0.5u l=0.13u
xpq2 q qn vdd vdd sg13_lv_pmos w=4u l=0.13u
xnq2 q qn vss vss sg13_lv_nmos w=2u l=0.13u
xwq q vss cparasitic c=3f
.ends
