.subckt dco_acq_bank outp outn
+ acq0 acq1 acq2 acq3 acq4 acq5 acq6 acq7 acq8 acq9 acq10 acq11 acq12 acq13 acq14 acq15
+ acq16 acq17 acq18 acq19 acq20 acq21 acq22 acq23 acq24 acq25 acq26 acq27 acq28 acq29 acq30 acq31
+ acq32 acq33 acq34 acq35 acq36 acq37 acq38 acq39 acq40 acq41 acq42 acq43 acq44 acq45 acq46 acq47
+ acq48 acq49 acq50 acq51 acq52 acq53 acq54 acq55 acq56 acq57 acq58 acq59 acq60 acq61 acq62 acq63
+ vdd vss

* units, even ones on outp and odd ones on outn
* the code pin drives the switch gate and the inverter biases the plate, to vss when on
* and to vdd when off, so an off switch keeps a negative gate-source voltage over the swing

xcouple0 outp bottom0 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ 12.5 ff over a 3.6 ff off-state node, a step of about 2.4 ff differential or 1.6 mhz, two tracking spans apart
xswitch0 bottom0 acq0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 um keeps the unit q near 17 when on
xbias0 bottom0 drive0 vss sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kohm, about six times the off-state node reactance
xdriven0 drive0 acq0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, loads only the bias resistor
xdrivep0 drive0 acq0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, loads only the bias resistor

xcouple1 outn bottom1 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch1 bottom1 acq1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias1 bottom1 drive1 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven1 drive1 acq1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep1 drive1 acq1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple2 outp bottom2 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch2 bottom2 acq2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias2 bottom2 drive2 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven2 drive2 acq2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep2 drive2 acq2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple3 outn bottom3 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch3 bottom3 acq3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias3 bottom3 drive3 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven3 drive3 acq3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep3 drive3 acq3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple4 outp bottom4 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch4 bottom4 acq4 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias4 bottom4 drive4 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven4 drive4 acq4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep4 drive4 acq4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple5 outn bottom5 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch5 bottom5 acq5 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias5 bottom5 drive5 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven5 drive5 acq5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep5 drive5 acq5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple6 outp bottom6 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch6 bottom6 acq6 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias6 bottom6 drive6 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven6 drive6 acq6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep6 drive6 acq6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple7 outn bottom7 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch7 bottom7 acq7 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias7 bottom7 drive7 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven7 drive7 acq7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep7 drive7 acq7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple8 outp bottom8 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch8 bottom8 acq8 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias8 bottom8 drive8 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven8 drive8 acq8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep8 drive8 acq8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple9 outn bottom9 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch9 bottom9 acq9 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias9 bottom9 drive9 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven9 drive9 acq9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep9 drive9 acq9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple10 outp bottom10 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch10 bottom10 acq10 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias10 bottom10 drive10 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven10 drive10 acq10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep10 drive10 acq10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple11 outn bottom11 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch11 bottom11 acq11 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias11 bottom11 drive11 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven11 drive11 acq11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep11 drive11 acq11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple12 outp bottom12 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch12 bottom12 acq12 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias12 bottom12 drive12 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven12 drive12 acq12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep12 drive12 acq12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple13 outn bottom13 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch13 bottom13 acq13 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias13 bottom13 drive13 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven13 drive13 acq13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep13 drive13 acq13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple14 outp bottom14 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch14 bottom14 acq14 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias14 bottom14 drive14 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven14 drive14 acq14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep14 drive14 acq14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple15 outn bottom15 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch15 bottom15 acq15 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias15 bottom15 drive15 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven15 drive15 acq15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep15 drive15 acq15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple16 outp bottom16 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch16 bottom16 acq16 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias16 bottom16 drive16 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven16 drive16 acq16 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep16 drive16 acq16 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple17 outn bottom17 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch17 bottom17 acq17 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias17 bottom17 drive17 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven17 drive17 acq17 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep17 drive17 acq17 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple18 outp bottom18 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch18 bottom18 acq18 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias18 bottom18 drive18 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven18 drive18 acq18 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep18 drive18 acq18 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple19 outn bottom19 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch19 bottom19 acq19 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias19 bottom19 drive19 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven19 drive19 acq19 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep19 drive19 acq19 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple20 outp bottom20 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch20 bottom20 acq20 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias20 bottom20 drive20 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven20 drive20 acq20 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep20 drive20 acq20 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple21 outn bottom21 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch21 bottom21 acq21 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias21 bottom21 drive21 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven21 drive21 acq21 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep21 drive21 acq21 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple22 outp bottom22 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch22 bottom22 acq22 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias22 bottom22 drive22 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven22 drive22 acq22 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep22 drive22 acq22 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple23 outn bottom23 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch23 bottom23 acq23 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias23 bottom23 drive23 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven23 drive23 acq23 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep23 drive23 acq23 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple24 outp bottom24 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch24 bottom24 acq24 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias24 bottom24 drive24 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven24 drive24 acq24 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep24 drive24 acq24 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple25 outn bottom25 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch25 bottom25 acq25 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias25 bottom25 drive25 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven25 drive25 acq25 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep25 drive25 acq25 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple26 outp bottom26 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch26 bottom26 acq26 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias26 bottom26 drive26 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven26 drive26 acq26 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep26 drive26 acq26 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple27 outn bottom27 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch27 bottom27 acq27 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias27 bottom27 drive27 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven27 drive27 acq27 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep27 drive27 acq27 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple28 outp bottom28 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch28 bottom28 acq28 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias28 bottom28 drive28 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven28 drive28 acq28 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep28 drive28 acq28 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple29 outn bottom29 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch29 bottom29 acq29 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias29 bottom29 drive29 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven29 drive29 acq29 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep29 drive29 acq29 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple30 outp bottom30 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch30 bottom30 acq30 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias30 bottom30 drive30 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven30 drive30 acq30 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep30 drive30 acq30 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple31 outn bottom31 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch31 bottom31 acq31 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias31 bottom31 drive31 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven31 drive31 acq31 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep31 drive31 acq31 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple32 outp bottom32 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch32 bottom32 acq32 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias32 bottom32 drive32 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven32 drive32 acq32 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep32 drive32 acq32 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple33 outn bottom33 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch33 bottom33 acq33 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias33 bottom33 drive33 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven33 drive33 acq33 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep33 drive33 acq33 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple34 outp bottom34 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch34 bottom34 acq34 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias34 bottom34 drive34 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven34 drive34 acq34 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep34 drive34 acq34 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple35 outn bottom35 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch35 bottom35 acq35 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias35 bottom35 drive35 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven35 drive35 acq35 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep35 drive35 acq35 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple36 outp bottom36 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch36 bottom36 acq36 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias36 bottom36 drive36 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven36 drive36 acq36 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep36 drive36 acq36 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple37 outn bottom37 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch37 bottom37 acq37 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias37 bottom37 drive37 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven37 drive37 acq37 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep37 drive37 acq37 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple38 outp bottom38 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch38 bottom38 acq38 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias38 bottom38 drive38 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven38 drive38 acq38 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep38 drive38 acq38 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple39 outn bottom39 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch39 bottom39 acq39 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias39 bottom39 drive39 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven39 drive39 acq39 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep39 drive39 acq39 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple40 outp bottom40 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch40 bottom40 acq40 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias40 bottom40 drive40 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven40 drive40 acq40 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep40 drive40 acq40 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple41 outn bottom41 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch41 bottom41 acq41 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias41 bottom41 drive41 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven41 drive41 acq41 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep41 drive41 acq41 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple42 outp bottom42 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch42 bottom42 acq42 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias42 bottom42 drive42 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven42 drive42 acq42 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep42 drive42 acq42 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple43 outn bottom43 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch43 bottom43 acq43 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias43 bottom43 drive43 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven43 drive43 acq43 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep43 drive43 acq43 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple44 outp bottom44 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch44 bottom44 acq44 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias44 bottom44 drive44 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven44 drive44 acq44 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep44 drive44 acq44 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple45 outn bottom45 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch45 bottom45 acq45 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias45 bottom45 drive45 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven45 drive45 acq45 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep45 drive45 acq45 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple46 outp bottom46 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch46 bottom46 acq46 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias46 bottom46 drive46 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven46 drive46 acq46 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep46 drive46 acq46 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple47 outn bottom47 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch47 bottom47 acq47 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias47 bottom47 drive47 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven47 drive47 acq47 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep47 drive47 acq47 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple48 outp bottom48 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch48 bottom48 acq48 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias48 bottom48 drive48 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven48 drive48 acq48 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep48 drive48 acq48 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple49 outn bottom49 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch49 bottom49 acq49 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias49 bottom49 drive49 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven49 drive49 acq49 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep49 drive49 acq49 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple50 outp bottom50 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch50 bottom50 acq50 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias50 bottom50 drive50 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven50 drive50 acq50 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep50 drive50 acq50 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple51 outn bottom51 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch51 bottom51 acq51 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias51 bottom51 drive51 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven51 drive51 acq51 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep51 drive51 acq51 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple52 outp bottom52 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch52 bottom52 acq52 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias52 bottom52 drive52 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven52 drive52 acq52 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep52 drive52 acq52 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple53 outn bottom53 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch53 bottom53 acq53 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias53 bottom53 drive53 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven53 drive53 acq53 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep53 drive53 acq53 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple54 outp bottom54 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch54 bottom54 acq54 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias54 bottom54 drive54 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven54 drive54 acq54 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep54 drive54 acq54 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple55 outn bottom55 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch55 bottom55 acq55 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias55 bottom55 drive55 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven55 drive55 acq55 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep55 drive55 acq55 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple56 outp bottom56 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch56 bottom56 acq56 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias56 bottom56 drive56 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven56 drive56 acq56 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep56 drive56 acq56 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple57 outn bottom57 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch57 bottom57 acq57 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias57 bottom57 drive57 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven57 drive57 acq57 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep57 drive57 acq57 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple58 outp bottom58 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch58 bottom58 acq58 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias58 bottom58 drive58 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven58 drive58 acq58 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep58 drive58 acq58 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple59 outn bottom59 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch59 bottom59 acq59 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias59 bottom59 drive59 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven59 drive59 acq59 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep59 drive59 acq59 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple60 outp bottom60 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch60 bottom60 acq60 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias60 bottom60 drive60 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven60 drive60 acq60 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep60 drive60 acq60 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple61 outn bottom61 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch61 bottom61 acq61 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias61 bottom61 drive61 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven61 drive61 acq61 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep61 drive61 acq61 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple62 outp bottom62 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch62 bottom62 acq62 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias62 bottom62 drive62 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven62 drive62 acq62 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep62 drive62 acq62 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

xcouple63 outn bottom63 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ as unit 0
xswitch63 bottom63 acq63 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as unit 0
xbias63 bottom63 drive63 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as unit 0
xdriven63 drive63 acq63 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0
xdrivep63 drive63 acq63 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as unit 0

* wiring
cwirep outp vss {wire*10f}
cwiren outn vss {wire*10f}
.ends
