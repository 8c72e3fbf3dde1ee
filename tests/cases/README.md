# Test inputs

`wrdata_tran.txt` and `wrdata_ac.txt` are generated: they are the `wrdata` output of
`ngspice -b wrdata_rc.sp` (ngspice 45), kept so that the reader tests run on files in the
simulator's own format. Rerun that deck in this folder to make them again.

`ladder_slicer.spice` stands in for the slicer in the threshold ladder deck. It has the
slicer's ports and two ideal R-2R ladders of 10 and 20 kohm on the threshold gates `g1`
and `g2`, driven by controlled sources from the code bits, so that every code's gate
differential can be worked out by hand. The tests change single lines of a copy to make
a leg of the wrong length, a dead LSB or a garbled cell.

`flow_corners.rpt` and `flow_route_drc.rpt` are written by hand in the formats of the flow's
corner report (`flow/corners.tcl`) and of OpenROAD's detailed-route DRC report, with figures
chosen so that each reader test knows its answer.
