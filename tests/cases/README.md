# Test inputs

`wrdata_tran.txt` and `wrdata_ac.txt` are generated: they are the `wrdata` output of
`ngspice -b wrdata_rc.sp` (ngspice 45), kept so that the reader tests run on files in the
simulator's own format. Rerun that deck in this folder to make them again.
