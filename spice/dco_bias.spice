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
* the diode is shorter than the tail on purpose. its gate voltage falls faster with temperature
* than the 0.5 um tail needs to hold its current, so the tail current falls by about 18% from
* -40 to 125 c at tt, which offsets part of the fall of the tank frequency.
* below the gate filter's pole the mirror multiplies the diode's flicker by 20 into the tail, where
* gear 2 can't follow the frequency wander it makes, so the diode is a stack of eight short
* channels with eighty times the gate area of a single pair at the same strength
xdiode0 diode diode stack1 vss sky130_fd_pr__nfet_01v8 w=10.11 l=0.28 m=16 ad=2.932 as=2.932 pd=20.8 ps=20.8 $ 0.28 um sets the temperature slope, width gives 2.90 ma in the tail at tt 27 c
xdiode1 stack1 diode stack2 vss sky130_fd_pr__nfet_01v8 w=10.11 l=0.28 m=16 ad=2.932 as=2.932 pd=20.8 ps=20.8 $ as xdiode0
xdiode2 stack2 diode stack3 vss sky130_fd_pr__nfet_01v8 w=10.11 l=0.28 m=16 ad=2.932 as=2.932 pd=20.8 ps=20.8 $ as xdiode0
xdiode3 stack3 diode stack4 vss sky130_fd_pr__nfet_01v8 w=10.11 l=0.28 m=16 ad=2.932 as=2.932 pd=20.8 ps=20.8 $ as xdiode0
xdiode4 stack4 diode stack5 vss sky130_fd_pr__nfet_01v8 w=10.11 l=0.28 m=16 ad=2.932 as=2.932 pd=20.8 ps=20.8 $ as xdiode0
xdiode5 stack5 diode stack6 vss sky130_fd_pr__nfet_01v8 w=10.11 l=0.28 m=16 ad=2.932 as=2.932 pd=20.8 ps=20.8 $ as xdiode0
xdiode6 stack6 diode stack7 vss sky130_fd_pr__nfet_01v8 w=10.11 l=0.28 m=16 ad=2.932 as=2.932 pd=20.8 ps=20.8 $ as xdiode0
xdiode7 stack7 diode vss vss sky130_fd_pr__nfet_01v8 w=10.11 l=0.28 m=16 ad=2.932 as=2.932 pd=20.8 ps=20.8 $ as xdiode0

* gate filter
* the filter resistor's thermal noise reaches the tail gate whole below the pole and falls
* as 1/(r c^2 f^2) above it, so both are large and the pole sits under the loop's noise band.
* a bypass switch shorts the filter resistor for 0.4 to 0.9 us after en rises, so the gate
* line still reaches its operating point within the bias settle time
xfilter diode tail_gate vss sky130_fd_pr__res_high_po_0p35 l=800 $ 800 kohm, with the capacitor a pole near 5 khz
xfiltercap tail_gate vss sky130_fd_pr__cap_mim_m3_1 w=141.4 l=141.4 $ 40 pf, also divides the start-up kick through the tail's gate-drain capacitance
xbypass diode boost tail_gate vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 0.15 kohm, settles the 40 pf line within the pulse at ss -40 c

* start-up pulse
xlaten late en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, resets the timer while disabled
xlatep late en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, under 1 ua into the timer capacitor
xlatecap late vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pf, 0.4 to 0.9 us to the nor threshold
xboostp1 mid en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42 $ twice minimum, series pair of the nor
xboostp2 boost late mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42 $ as xboostp1
xboostn1 boost en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xboostn2 boost late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends
