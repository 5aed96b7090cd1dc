out_buffer check, 1.28 ghz clock into 250 ff

.param fout=1.28e9 tedge=50p

vdd vdd 0 {vdd}
vdd_buf vdd_buf 0 {vdd}
vfreq freq 0 {fout*1e-9}
vin sin 0 pulse(0 {vdd} 0.2n {tedge} {tedge} {0.5/fout-tedge} {1/fout})
rin sin in 50

xbuf in out vdd_buf 0 out_buffer
cload out 0 250f

.options method=trap
.tran 1p 10n

.control
run
let vsup = v(vdd)[0]
let half = vsup/2
let lo = 0.2*vsup
let hi = 0.8*vsup
let period = 1e-9/v(freq)[0]
let t0 = 2e-9
let t1 = t0 + 8*period

meas tran ibuf avg i(vdd_buf) from=$&t0 to=$&t1
let p_mw = -ibuf*vsup*1e3
meas tran in_rise when v(in)=half rise=1 td=$&t0
meas tran in_fall when v(in)=half fall=1 td=$&in_rise
meas tran out_fall when v(out)=half fall=1 td=$&in_rise
meas tran out_rise when v(out)=half rise=1 td=$&in_fall
meas tran out_fall2 when v(out)=half fall=1 td=$&out_rise
let delay_fall_ps = (out_fall - in_rise)*1e12
let delay_rise_ps = (out_rise - in_fall)*1e12

* duty at out against duty at in, both at vdd/2
let duty_in_pct = 100*(in_fall - in_rise)/period
let duty_out_pct = 100*(out_fall2 - out_rise)/period
let duty_shift_pct = (100 - duty_out_pct) - duty_in_pct
meas tran rise_lo when v(out)=lo rise=1 td=$&t0
meas tran rise_hi when v(out)=hi rise=1 td=$&rise_lo
meas tran fall_hi when v(out)=hi fall=1 td=$&t0
meas tran fall_lo when v(out)=lo fall=1 td=$&fall_hi
let rise_ps = (rise_hi - rise_lo)*1e12
let fall_ps = (fall_lo - fall_hi)*1e12
print p_mw delay_rise_ps delay_fall_ps duty_shift_pct rise_ps fall_ps
.endc

.end
