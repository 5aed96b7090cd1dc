ref_buffer check, pad net into the bbpd clock

.param fref=80e6 tedge=200p

* the pad net has slow edges
vdd vdd 0 {vdd}
vdd_buf vdd_buf 0 {vdd}
vpad spad 0 pulse(0 {vdd} 1n {tedge} {tedge} {0.5/fref-tedge} {1/fref})
rpad spad pad 50
vfb sfb 0 pulse(0 {vdd} 3n 50p 50p {0.5/fref-50p} {1/fref})
rfb sfb fb 50

xbuf pad ck vdd_buf 0 ref_buffer
xpd fb ck early vdd 0 bbpd
cearly early 0 5f

* the clock root of the logic
cclk ck 0 5f

.options method=trap
.tran 1p 28n

.control
run
let vsup = v(vdd)[0]
let half = vsup/2
let lo = 0.2*vsup
let hi = 0.8*vsup

meas tran ibuf avg i(vdd_buf) from=1n to=26n
let p_uw = -ibuf*vsup*1e6
meas tran delay_rise trig v(pad) val=$&half rise=2 targ v(ck) val=$&half rise=2
meas tran delay_fall trig v(pad) val=$&half fall=2 targ v(ck) val=$&half fall=2
meas tran rise trig v(ck) val=$&lo rise=2 targ v(ck) val=$&hi rise=2
meas tran fall trig v(ck) val=$&hi fall=2 targ v(ck) val=$&lo fall=2
let delay_rise_ps = delay_rise*1e12
let delay_fall_ps = delay_fall*1e12
let rise_ps = rise*1e12
let fall_ps = fall*1e12

* duty shift from pad to ck, in percent of the reference period
let duty_shift_pct = 100*(delay_fall - delay_rise)*80e6
print p_uw delay_rise_ps delay_fall_ps rise_ps fall_ps duty_shift_pct
.endc

.end
