.subckt dco_pvt_bank outp outn
+ pvt0 pvt1 pvt2 pvt3 pvt4 pvt5 pvt6 pvt7 vdd vss
* the code pin drives the switch gate and the inverter biases both plates, to vss when on
* and to vdd when off, so an off switch keeps a negative gate-source voltage over the swing

* cell 0, 1 lsb
xplatep0 outp bottomp0 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3 $ 24 ff a unit, 10 ff differential lsb
xplaten0 outn bottomn0 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3 $ as xplatep0
xswitch0 bottomp0 pvt0 bottomn0 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6 um a unit, cell q near 40 when on
xbiasp0 bottomp0 drive0 vss sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kohm, four times the off-state node reactance
xbiasn0 bottomn0 drive0 vss sky130_fd_pr__res_high_po_0p35 l=100 $ as xbiasp0
xdriven0 drive0 pvt0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
xdrivep0 drive0 pvt0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load

* cell 1, 2 lsb
xplatep1 outp bottomp1 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3 m=2 $ 2 units
xplaten1 outn bottomn1 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3 m=2 $ 2 units
xswitch1 bottomp1 pvt1 bottomn1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 2 units
xbiasp1 bottomp1 drive1 vss sky130_fd_pr__res_high_po_0p35 l=50 $ a 2-unit cell takes 1/2 of cell 0's resistance, so it settles as fast
xbiasn1 bottomn1 drive1 vss sky130_fd_pr__res_high_po_0p35 l=50 $ a 2-unit cell takes 1/2 of cell 0's resistance, so it settles as fast
xdriven1 drive1 pvt1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as cell 0
xdrivep1 drive1 pvt1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as cell 0

* cell 2, 4 lsb
xplatep2 outp bottomp2 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3 m=4 $ 4 units
xplaten2 outn bottomn2 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3 m=4 $ 4 units
xswitch2 bottomp2 pvt2 bottomn2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 4 units
xbiasp2 bottomp2 drive2 vss sky130_fd_pr__res_high_po_0p35 l=25 $ a 4-unit cell takes 1/4 of cell 0's resistance, so it settles as fast
xbiasn2 bottomn2 drive2 vss sky130_fd_pr__res_high_po_0p35 l=25 $ a 4-unit cell takes 1/4 of cell 0's resistance, so it settles as fast
xdriven2 drive2 pvt2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as cell 0
xdrivep2 drive2 pvt2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as cell 0

* cell 3, 8 lsb
xplatep3 outp bottomp3 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3 m=8 $ 8 units
xplaten3 outn bottomn3 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3 m=8 $ 8 units
xswitch3 bottomp3 pvt3 bottomn3 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=8 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 8 units
xbiasp3 bottomp3 drive3 vss sky130_fd_pr__res_high_po_0p35 l=12.5 $ a 8-unit cell takes 1/8 of cell 0's resistance, so it settles as fast
xbiasn3 bottomn3 drive3 vss sky130_fd_pr__res_high_po_0p35 l=12.5 $ a 8-unit cell takes 1/8 of cell 0's resistance, so it settles as fast
xdriven3 drive3 pvt3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as cell 0
xdrivep3 drive3 pvt3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as cell 0

* cell 4, 16 lsb
xplatep4 outp bottomp4 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3 m=16 $ 16 units
xplaten4 outn bottomn4 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3 m=16 $ 16 units
xswitch4 bottomp4 pvt4 bottomn4 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=16 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 16 units
xbiasp4 bottomp4 drive4 vss sky130_fd_pr__res_high_po_0p35 l=6.25 $ a 16-unit cell takes 1/16 of cell 0's resistance, so it settles as fast
xbiasn4 bottomn4 drive4 vss sky130_fd_pr__res_high_po_0p35 l=6.25 $ a 16-unit cell takes 1/16 of cell 0's resistance, so it settles as fast
xdriven4 drive4 pvt4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as cell 0
xdrivep4 drive4 pvt4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as cell 0

* cell 5, 16 lsb
xplatep5 outp bottomp5 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3 m=16 $ 16 units
xplaten5 outn bottomn5 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3 m=16 $ 16 units
xswitch5 bottomp5 pvt5 bottomn5 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=16 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 16 units
xbiasp5 bottomp5 drive5 vss sky130_fd_pr__res_high_po_0p35 l=6.25 $ a 16-unit cell takes 1/16 of cell 0's resistance, so it settles as fast
xbiasn5 bottomn5 drive5 vss sky130_fd_pr__res_high_po_0p35 l=6.25 $ a 16-unit cell takes 1/16 of cell 0's resistance, so it settles as fast
xdriven5 drive5 pvt5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as cell 0
xdrivep5 drive5 pvt5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as cell 0

* cell 6, 16 lsb
xplatep6 outp bottomp6 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3 m=16 $ 16 units
xplaten6 outn bottomn6 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3 m=16 $ 16 units
xswitch6 bottomp6 pvt6 bottomn6 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=16 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 16 units
xbiasp6 bottomp6 drive6 vss sky130_fd_pr__res_high_po_0p35 l=6.25 $ a 16-unit cell takes 1/16 of cell 0's resistance, so it settles as fast
xbiasn6 bottomn6 drive6 vss sky130_fd_pr__res_high_po_0p35 l=6.25 $ a 16-unit cell takes 1/16 of cell 0's resistance, so it settles as fast
xdriven6 drive6 pvt6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as cell 0
xdrivep6 drive6 pvt6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as cell 0

* cell 7, 16 lsb
xplatep7 outp bottomp7 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3 m=16 $ 16 units
xplaten7 outn bottomn7 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3 m=16 $ 16 units
xswitch7 bottomp7 pvt7 bottomn7 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=16 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 16 units
xbiasp7 bottomp7 drive7 vss sky130_fd_pr__res_high_po_0p35 l=6.25 $ a 16-unit cell takes 1/16 of cell 0's resistance, so it settles as fast
xbiasn7 bottomn7 drive7 vss sky130_fd_pr__res_high_po_0p35 l=6.25 $ a 16-unit cell takes 1/16 of cell 0's resistance, so it settles as fast
xdriven7 drive7 pvt7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as cell 0
xdrivep7 drive7 pvt7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as cell 0

* wiring
cwirep outp vss {wire*10f}
cwiren outn vss {wire*10f}
.ends
