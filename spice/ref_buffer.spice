.subckt ref_buffer in out vdd vss

xmp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ small, so the pad net sees under 3 ff
xmn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ half the pfet, trip point near vdd/2
xmp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fanout of about 3, sharp ck edge into the bbpd and the logic clock root
xmn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the pfet

cmid mid vss {wire*1f}
cout out vss {wire*10f}

.ends ref_buffer
