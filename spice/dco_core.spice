.subckt dco_core outp outn tail_gate
+ trk0 trk1 trk2 trk3 trk4 trk5 trk6 trk7 trk8 trk9 trk10 trk11 trk12 trk13 trk14 trk15
+ trk16 trk17 trk18 trk19 trk20 trk21 trk22 trk23 trk24 trk25 trk26 trk27 trk28 trk29 trk30 trk31
+ trk32 trk33 trk34 trk35 trk36 trk37 trk38 trk39 trk40 trk41 trk42 trk43 trk44 trk45 trk46 trk47
+ trk48 trk49 trk50 trk51 trk52 trk53 trk54 trk55 trk56 trk57 trk58 trk59 trk60 trk61 trk62 trk63
+ vdd vss

* cross-coupled pair
xpairn1 outp outn tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt, gm/id near 12 at 1.5 ma, keeps the tail out of triode at ss -40 c
xpairn2 outn outp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xpairn1
xpairp1 outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 m=18 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ shortest lvt, 144 um trades ss -40 c headroom against gate-capacitance drift
xpairp2 outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 m=18 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xpairp1

* tail
xtail tail tail_gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=40 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 20x the bias diode current, 3 ma with about 0.15 v to saturate

* band centring
xcentre outp outn sky130_fd_pr__cap_mim_m3_1 w=20.35 l=20.35 $ puts pvt 40, acq 32, trk 32 near 2.56 ghz at tt on the extracted core, fmin 1% under 2.5 ghz at every crossing

* tracking divider
xseriesp outp tap_p sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0 $ 250 ff against about 20 ff of drawn tap wiring, steps of 50 to 80 khz
xseriesn outn tap_n sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0 $ as xseriesp
xtapbiasp tap_p vss vss sky130_fd_pr__res_high_po_0p35 l=100 $ dc path, far above the tap reactance
xtapbiasn tap_n vss vss sky130_fd_pr__res_high_po_0p35 l=100 $ as xtapbiasp

* tracking units, even ones on tap_p and odd ones on tap_n
* the code pin drives the switch gate and the inverter biases the plate, to vss when on
* and to vdd when off, so an off switch keeps a negative gate-source voltage over the swing

xcouple0 tap_p bottom0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ smallest mim, the divider scales its step
xleg0 bottom0 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ smallest mim, off-state node well below the bias resistor
xswitch0 bottom0 trk0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, its resistance is divided down with the step
xbias0 bottom0 drive0 vss sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kohm, about five times the off-state node reactance
xdriven0 drive0 trk0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, loads only the bias resistor
xdrivep0 drive0 trk0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, loads only the bias resistor

xcouple1 tap_n bottom1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg1 bottom1 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch1 bottom1 trk1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias1 bottom1 drive1 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven1 drive1 trk1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep1 drive1 trk1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple2 tap_p bottom2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg2 bottom2 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch2 bottom2 trk2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias2 bottom2 drive2 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven2 drive2 trk2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep2 drive2 trk2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple3 tap_n bottom3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg3 bottom3 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch3 bottom3 trk3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias3 bottom3 drive3 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven3 drive3 trk3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep3 drive3 trk3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple4 tap_p bottom4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg4 bottom4 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch4 bottom4 trk4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias4 bottom4 drive4 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven4 drive4 trk4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep4 drive4 trk4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple5 tap_n bottom5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg5 bottom5 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch5 bottom5 trk5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias5 bottom5 drive5 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven5 drive5 trk5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep5 drive5 trk5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple6 tap_p bottom6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg6 bottom6 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch6 bottom6 trk6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias6 bottom6 drive6 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven6 drive6 trk6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep6 drive6 trk6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple7 tap_n bottom7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg7 bottom7 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch7 bottom7 trk7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias7 bottom7 drive7 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven7 drive7 trk7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep7 drive7 trk7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple8 tap_p bottom8 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg8 bottom8 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch8 bottom8 trk8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias8 bottom8 drive8 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven8 drive8 trk8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep8 drive8 trk8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple9 tap_n bottom9 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg9 bottom9 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch9 bottom9 trk9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias9 bottom9 drive9 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven9 drive9 trk9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep9 drive9 trk9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple10 tap_p bottom10 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg10 bottom10 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch10 bottom10 trk10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias10 bottom10 drive10 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven10 drive10 trk10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep10 drive10 trk10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple11 tap_n bottom11 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg11 bottom11 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch11 bottom11 trk11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias11 bottom11 drive11 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven11 drive11 trk11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep11 drive11 trk11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple12 tap_p bottom12 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg12 bottom12 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch12 bottom12 trk12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias12 bottom12 drive12 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven12 drive12 trk12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep12 drive12 trk12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple13 tap_n bottom13 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg13 bottom13 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch13 bottom13 trk13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias13 bottom13 drive13 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven13 drive13 trk13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep13 drive13 trk13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple14 tap_p bottom14 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg14 bottom14 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch14 bottom14 trk14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias14 bottom14 drive14 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven14 drive14 trk14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep14 drive14 trk14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple15 tap_n bottom15 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg15 bottom15 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch15 bottom15 trk15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias15 bottom15 drive15 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven15 drive15 trk15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep15 drive15 trk15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple16 tap_p bottom16 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg16 bottom16 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch16 bottom16 trk16 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias16 bottom16 drive16 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven16 drive16 trk16 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep16 drive16 trk16 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple17 tap_n bottom17 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg17 bottom17 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch17 bottom17 trk17 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias17 bottom17 drive17 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven17 drive17 trk17 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep17 drive17 trk17 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple18 tap_p bottom18 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg18 bottom18 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch18 bottom18 trk18 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias18 bottom18 drive18 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven18 drive18 trk18 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep18 drive18 trk18 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple19 tap_n bottom19 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg19 bottom19 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch19 bottom19 trk19 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias19 bottom19 drive19 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven19 drive19 trk19 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep19 drive19 trk19 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple20 tap_p bottom20 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg20 bottom20 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch20 bottom20 trk20 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias20 bottom20 drive20 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven20 drive20 trk20 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep20 drive20 trk20 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple21 tap_n bottom21 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg21 bottom21 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch21 bottom21 trk21 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias21 bottom21 drive21 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven21 drive21 trk21 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep21 drive21 trk21 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple22 tap_p bottom22 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg22 bottom22 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch22 bottom22 trk22 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias22 bottom22 drive22 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven22 drive22 trk22 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep22 drive22 trk22 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple23 tap_n bottom23 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg23 bottom23 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch23 bottom23 trk23 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias23 bottom23 drive23 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven23 drive23 trk23 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep23 drive23 trk23 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple24 tap_p bottom24 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg24 bottom24 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch24 bottom24 trk24 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias24 bottom24 drive24 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven24 drive24 trk24 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep24 drive24 trk24 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple25 tap_n bottom25 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg25 bottom25 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch25 bottom25 trk25 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias25 bottom25 drive25 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven25 drive25 trk25 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep25 drive25 trk25 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple26 tap_p bottom26 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg26 bottom26 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch26 bottom26 trk26 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias26 bottom26 drive26 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven26 drive26 trk26 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep26 drive26 trk26 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple27 tap_n bottom27 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg27 bottom27 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch27 bottom27 trk27 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias27 bottom27 drive27 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven27 drive27 trk27 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep27 drive27 trk27 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple28 tap_p bottom28 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg28 bottom28 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch28 bottom28 trk28 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias28 bottom28 drive28 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven28 drive28 trk28 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep28 drive28 trk28 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple29 tap_n bottom29 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg29 bottom29 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch29 bottom29 trk29 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias29 bottom29 drive29 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven29 drive29 trk29 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep29 drive29 trk29 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple30 tap_p bottom30 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg30 bottom30 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch30 bottom30 trk30 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias30 bottom30 drive30 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven30 drive30 trk30 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep30 drive30 trk30 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple31 tap_n bottom31 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg31 bottom31 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch31 bottom31 trk31 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias31 bottom31 drive31 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven31 drive31 trk31 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep31 drive31 trk31 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple32 tap_p bottom32 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg32 bottom32 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch32 bottom32 trk32 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias32 bottom32 drive32 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven32 drive32 trk32 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep32 drive32 trk32 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple33 tap_n bottom33 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg33 bottom33 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch33 bottom33 trk33 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias33 bottom33 drive33 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven33 drive33 trk33 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep33 drive33 trk33 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple34 tap_p bottom34 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg34 bottom34 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch34 bottom34 trk34 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias34 bottom34 drive34 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven34 drive34 trk34 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep34 drive34 trk34 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple35 tap_n bottom35 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg35 bottom35 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch35 bottom35 trk35 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias35 bottom35 drive35 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven35 drive35 trk35 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep35 drive35 trk35 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple36 tap_p bottom36 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg36 bottom36 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch36 bottom36 trk36 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias36 bottom36 drive36 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven36 drive36 trk36 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep36 drive36 trk36 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple37 tap_n bottom37 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg37 bottom37 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch37 bottom37 trk37 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias37 bottom37 drive37 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven37 drive37 trk37 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep37 drive37 trk37 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple38 tap_p bottom38 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg38 bottom38 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch38 bottom38 trk38 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias38 bottom38 drive38 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven38 drive38 trk38 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep38 drive38 trk38 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple39 tap_n bottom39 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg39 bottom39 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch39 bottom39 trk39 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias39 bottom39 drive39 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven39 drive39 trk39 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep39 drive39 trk39 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple40 tap_p bottom40 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg40 bottom40 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch40 bottom40 trk40 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias40 bottom40 drive40 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven40 drive40 trk40 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep40 drive40 trk40 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple41 tap_n bottom41 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg41 bottom41 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch41 bottom41 trk41 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias41 bottom41 drive41 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven41 drive41 trk41 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep41 drive41 trk41 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple42 tap_p bottom42 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg42 bottom42 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch42 bottom42 trk42 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias42 bottom42 drive42 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven42 drive42 trk42 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep42 drive42 trk42 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple43 tap_n bottom43 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg43 bottom43 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch43 bottom43 trk43 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias43 bottom43 drive43 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven43 drive43 trk43 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep43 drive43 trk43 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple44 tap_p bottom44 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg44 bottom44 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch44 bottom44 trk44 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias44 bottom44 drive44 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven44 drive44 trk44 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep44 drive44 trk44 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple45 tap_n bottom45 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg45 bottom45 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch45 bottom45 trk45 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias45 bottom45 drive45 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven45 drive45 trk45 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep45 drive45 trk45 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple46 tap_p bottom46 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg46 bottom46 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch46 bottom46 trk46 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias46 bottom46 drive46 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven46 drive46 trk46 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep46 drive46 trk46 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple47 tap_n bottom47 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg47 bottom47 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch47 bottom47 trk47 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias47 bottom47 drive47 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven47 drive47 trk47 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep47 drive47 trk47 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple48 tap_p bottom48 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg48 bottom48 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch48 bottom48 trk48 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias48 bottom48 drive48 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven48 drive48 trk48 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep48 drive48 trk48 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple49 tap_n bottom49 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg49 bottom49 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch49 bottom49 trk49 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias49 bottom49 drive49 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven49 drive49 trk49 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep49 drive49 trk49 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple50 tap_p bottom50 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg50 bottom50 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch50 bottom50 trk50 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias50 bottom50 drive50 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven50 drive50 trk50 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep50 drive50 trk50 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple51 tap_n bottom51 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg51 bottom51 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch51 bottom51 trk51 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias51 bottom51 drive51 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven51 drive51 trk51 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep51 drive51 trk51 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple52 tap_p bottom52 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg52 bottom52 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch52 bottom52 trk52 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias52 bottom52 drive52 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven52 drive52 trk52 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep52 drive52 trk52 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple53 tap_n bottom53 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg53 bottom53 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch53 bottom53 trk53 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias53 bottom53 drive53 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven53 drive53 trk53 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep53 drive53 trk53 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple54 tap_p bottom54 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg54 bottom54 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch54 bottom54 trk54 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias54 bottom54 drive54 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven54 drive54 trk54 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep54 drive54 trk54 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple55 tap_n bottom55 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg55 bottom55 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch55 bottom55 trk55 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias55 bottom55 drive55 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven55 drive55 trk55 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep55 drive55 trk55 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple56 tap_p bottom56 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg56 bottom56 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch56 bottom56 trk56 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias56 bottom56 drive56 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven56 drive56 trk56 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep56 drive56 trk56 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple57 tap_n bottom57 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg57 bottom57 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch57 bottom57 trk57 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias57 bottom57 drive57 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven57 drive57 trk57 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep57 drive57 trk57 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple58 tap_p bottom58 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg58 bottom58 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch58 bottom58 trk58 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias58 bottom58 drive58 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven58 drive58 trk58 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep58 drive58 trk58 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple59 tap_n bottom59 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg59 bottom59 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch59 bottom59 trk59 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias59 bottom59 drive59 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven59 drive59 trk59 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep59 drive59 trk59 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple60 tap_p bottom60 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg60 bottom60 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch60 bottom60 trk60 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias60 bottom60 drive60 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven60 drive60 trk60 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep60 drive60 trk60 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple61 tap_n bottom61 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg61 bottom61 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch61 bottom61 trk61 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias61 bottom61 drive61 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven61 drive61 trk61 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep61 drive61 trk61 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple62 tap_p bottom62 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg62 bottom62 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch62 bottom62 trk62 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias62 bottom62 drive62 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven62 drive62 trk62 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep62 drive62 trk62 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple63 tap_n bottom63 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xleg63 bottom63 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as unit 0
xswitch63 bottom63 trk63 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xbias63 bottom63 drive63 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven63 drive63 trk63 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep63 drive63 trk63 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

.ends
