.subckt dco_bias tail_gate ibias0 ibias1 en vdd vss

* enable
xenablen en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xenablep en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xenable top en_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 0.2 kohm, 3% of the reference resistance
xclamp tail_gate en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only discharges the gate line

* reference resistor and trim legs
* the legs are switched at their diode end, so the switch resistance is in series with tens
* of kohm and the trim steps stay binary at every corner
xrmain top diode vss sky130_fd_pr__res_high_po_1p41 l=34.2 $ 8.2 kohm, 0.8 of the code 2 current
xrtrim1 top leg1 vss sky130_fd_pr__res_high_po_0p35 l=31.8 $ 33 kohm, 0.2 of the code 2 current
xrtrim0 top leg0 vss sky130_fd_pr__res_high_po_0p35 l=64.6 $ 65 kohm, 0.1 of the code 2 current
xtrim1 leg1 ibias1 diode vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drops under 2% of the leg voltage
xtrim0 leg0 ibias0 diode vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drops under 1% of the leg voltage

* mirror
xdiode diode diode vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1/20 of the tail, same finger, 150 ua
xfilter diode tail_gate vss sky130_fd_pr__res_high_po_0p35 l=2 $ with the tail gate, a pole near 50 mhz, so the bias settles within one reference cycle
xfiltercap tail_gate vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ adds 0.2 pf to the tail gate
.ends
