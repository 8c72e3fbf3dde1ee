.subckt vref_gen ckp ckn vref vss
xrp ckp vref vss rppd w=1u l=23u b=0 $ 6 kohm, still above 5 kohm at bcs
xrn ckn vref vss rppd w=1u l=23u b=0
xc vref vss cap_cmim w=29.4u l=29.4u $ 1.3 pf, about 5 ns with the parasitics and 3 kohm
xw vref vss cparasitic c=5f
.ends
