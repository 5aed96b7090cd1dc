tank_buffer check, one tank side into div2

.param fosc=2.56e9 swing=0.6 rtank=160

* rtank is one side of the tank at resonance (q 10, 2 nh)
vdd vdd 0 {vdd}
vdd_buf vdd_buf 0 {vdd}
vtank src 0 sin({vdd/2} {swing} {fosc})
rtank src tank {rtank}

xbuf tank clk vdd_buf 0 tank_buffer
xdiv clk q qb vdd 0 div2
cq q 0 10f
cqb qb 0 10f

.options method=trap
.tran 1p 12n

.control
run
let vsup = v(vdd)[0]
let half = vsup/2
let period = 1/2.56e9
let w = 2*pi/period
let t0 = 4e-9
let t1 = t0 + 20*period

* supply and levels over whole cycles
meas tran ibuf avg i(vdd_buf) from=$&t0 to=$&t1
meas tran vmax max v(clk) from=$&t0 to=$&t1
meas tran vmin min v(clk) from=$&t0 to=$&t1
meas tran bias avg v(xbuf.g) from=$&t0 to=$&t1
let p_mw = -ibuf*vsup*1e3
let swing_pct = 100*(vmax - vmin)/vsup
let bias_v = bias

* edges and duty of the div2 clock
meas tran clk_rise1 when v(clk)=half rise=1 td=$&t0
meas tran clk_fall1 when v(clk)=half fall=1 td=$&clk_rise1
meas tran clk_rise11 when v(clk)=half rise=11 td=$&t0
let duty_pct = 100*(clk_fall1 - clk_rise1)/((clk_rise11 - clk_rise1)/10)
let lo = 0.2*vsup
let hi = 0.8*vsup
meas tran rise_lo when v(clk)=lo rise=1 td=$&t0
meas tran rise_hi when v(clk)=hi rise=1 td=$&rise_lo
meas tran fall_hi when v(clk)=hi fall=1 td=$&t0
meas tran fall_lo when v(clk)=lo fall=1 td=$&fall_hi
let rise_ps = (rise_hi - rise_lo)*1e12
let fall_ps = (fall_lo - fall_hi)*1e12

print p_mw swing_pct bias_v duty_pct rise_ps fall_ps

* large-signal load on the tank, from the fundamental of current and voltage
* a uniform time grid first, because the plain mean of trap points is not a time average
linearize v(vdd) v(tank) i(vtank) v(q)
let half = v(vdd)[0]/2
let period = 1/2.56e9
let w = 2*pi/period
let t0 = 4e-9
let t1 = t0 + 20*period
let inwin = (time ge t0) and (time lt t1)
let iload = -i(vtank)
let count = mean(inwin)
let vs = mean(inwin*v(tank)*sin(w*time))/count
let vc = mean(inwin*v(tank)*cos(w*time))/count
let is = mean(inwin*iload*sin(w*time))/count
let ic = mean(inwin*iload*cos(w*time))/count
let cin_ff = 1e15*(ic*vs - is*vc)/(vs^2 + vc^2)/w
let rin_kohm = 1e-3*(vs^2 + vc^2)/(ic*vc + is*vs)

* div2 must divide this clock
let qhigh = v(q) gt half
let n = length(qhigh)
let edges = (qhigh[1,n-1] - qhigh[0,n-2]) gt 0.5
let qrises = mean(edges*inwin[1,n-1])*(n-1)
let div_ok = abs(qrises - 10) lt 0.5

print cin_ff rin_kohm div_ok
.endc

.end
