.subckt tank_buffer in out vdd vss

* ac coupling and self bias
xc1 in g sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1 $ 200 ff against about 10 ff of gate keeps 95% of the tank swing
xr1 out g vss sky130_fd_pr__res_high_po_0p35 l=40 $ about 38 kohm, high-pass corner near 100 mhz with the miller-reduced gate node

* inverter
xmp1 out g vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 m=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x the nfet puts the trip point near the tank common mode
xmn1 out g vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 60 ps edges into div2 at ss, while the tank sees only 10 ff

cout out vss {wire*4f}

.ends tank_buffer
