pucon dco start-up with the tank buffers at pvt 40, acq 32, trk 32

.include ../spice/dco.spice

* supplies, bias trim 2 and enable
* the supply net is not called vdd because ngspice renames a node named like a .param
* once an instance line passes about 100 nodes, which would leave the dco unpowered
vsupply vdd_dco 0 {vdd}
vbuffer vdd_buffer 0 {vdd}
vhigh high 0 {vdd}
vibias0 ibias0 0 0
vibias1 ibias1 0 {vdd}
ven en 0 {vdd}

* oscillator, pvt then acq then trk pins
xdco outp outn
+ 0 0 0 high high high 0 0
+ high high high high high high high high high high high high high high high high
+ high high high high high high high high high high high high high high high high
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ high high high high high high high high high high high high high high high high
+ high high high high high high high high high high high high high high high high
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ ibias0 ibias1 en vdd_dco 0 dco

* tank buffers, the second one balances the tank
xbufp outp ckp vdd_buffer 0 tank_buffer
xbufn outn ckn vdd_buffer 0 tank_buffer
cdiv2 ckp 0 9f $ div2 clock pin

* start-up kick
ikick outn outp pulse(0 0.5m 0.1n 20p 20p 100p 1)

* 200 points a cycle at 2.56 ghz
.options method=trap
.tran 1.953p 20n 0 1.953p

.control
run
let vd = v(outp) - v(outn)

* last 20 cycles, after the swing has settled
meas tran period20 trig vd val=0 td=11n rise=1 targ vd val=0 td=11n rise=21
meas tran swing pp vd from=11n to=20n
meas tran isupply avg i(vsupply) from=11n to=20n
let f_ghz = 20 / period20 / 1e9
let swing_vpp_diff = swing
let idd_ma = -isupply * 1e3
print f_ghz swing_vpp_diff idd_ma
.endc
.end
