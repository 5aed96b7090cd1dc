.subckt out_buffer in out vdd vss

xmp1 a in vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ about 5 ff on q, fast so that its threshold shift over temperature costs little duty
xmn1 a in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.5x ratio
xmp2 b a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 m=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fanout near 2.5 from stage 1
xmn2 b a vss vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.8265 as=0.8265 pd=6.28 ps=6.28 $ trimmed to centre the duty with div2 at tt, ss and ff
xmp3 out b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=6 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 250 ff in about 75 ps, fanout near 5 from stage 2
xmn3 out b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.5x ratio like stage 1

cin in vss {wire*2f}
cb b vss {wire*2f}
cout out vss {wire*5f}

.ends out_buffer
