.subckt div2 clk q qb vdd vss

* tspc flip-flop, its inverting output n3 fed back as d
xmp1 a n3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stacked pull-up must raise x within half a 3 ghz clock at ss
xmp2 x clk a vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same width as mp1 in the stack
xmn1 x n3 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ single nfet, small to keep n3 lightly loaded
xmp3 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharges y in the low half of the clock
xmn2 y x b vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ y must fall before x is pulled low through mn1
xmn3 b clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches mn2 in the stack
xmp4 n3 y vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ wide, because n3 rises only after y has fallen
xmn4 n3 y c vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ with mn5, sets the n3 fall so that the duty after out_buffer holds over temperature
xmn5 c clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same width as mn4

* outputs
xmp5 q n3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 40 ps edges on q keep the out_buffer threshold from moving the duty
xmn6 q n3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5x ratio for about equal edges
xmp6 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, qb is q inverted one gate later so its load stays off q
xmn7 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pfet

cclk clk vss {wire*3f}
cq q vss {wire*3f}
cqb qb vss {wire*3f}

.ends div2
