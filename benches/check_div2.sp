div2 check, tank_buffer clock into div2 with out_buffer and div16 as load

.param fosc=2.56e9 swing=0.6 rtank=160

vdd vdd 0 {vdd}
vdd_div vdd_div 0 {vdd}
vfreq freq 0 {fosc*1e-9}
vtank src 0 sin({vdd/2} {swing} {fosc})
rtank src tank {rtank}

xbuf tank clk vdd 0 tank_buffer
xdiv clk q qb vdd_div 0 div2
xout q out vdd 0 out_buffer
cout out 0 250f
xfb q fb vdd 0 div16
cfb fb 0 10f

* qb carries the same 10 ff that the out_buffer and div16 inputs put on q
cqb qb 0 10f

.options method=trap
.tran 0.5p 14n

.control
run
let vsup = v(vdd)[0]
let half = vsup/2
let period = 1e-9/v(freq)[0]
let t0 = 4e-9

* power, duty and delays at 2.56 ghz
let t1 = t0 + 32*period
meas tran idiv avg i(vdd_div) from=$&t0 to=$&t1
let p_mw = -idiv*vsup*1e3
meas tran q_rise1 when v(q)=half rise=1 td=$&t0
meas tran q_fall1 when v(q)=half fall=1 td=$&q_rise1
meas tran q_rise9 when v(q)=half rise=9 td=$&t0
let duty_q_pct = 100*(q_fall1 - q_rise1)/((q_rise9 - q_rise1)/8)
meas tran out_rise1 when v(out)=half rise=1 td=$&t0
meas tran out_fall1 when v(out)=half fall=1 td=$&out_rise1
meas tran out_rise9 when v(out)=half rise=9 td=$&t0
let duty_pct = 100*(out_fall1 - out_rise1)/((out_rise9 - out_rise1)/8)
let before = q_rise1 - period
meas tran clk_before_rise when v(clk)=half rise=1 td=$&before
let clk_q_rise_ps = (q_rise1 - clk_before_rise)*1e12
let before = q_fall1 - period
meas tran clk_before_fall when v(clk)=half rise=1 td=$&before
let clk_q_fall_ps = (q_fall1 - clk_before_fall)*1e12
print p_mw duty_q_pct duty_pct clk_q_rise_ps clk_q_fall_ps

* toggle test from 3.0 ghz up in 0.25 ghz steps, stopping at the first miss
* q must rise 10 times, 2 clock periods apart, with full swing in a 20-period window
* loop state lives in the const plot, because every tran opens a new plot
setplot const
let fmax_ghz = 0
let toggle_3ghz = 0
let fghz = 3.0
let going = 1
let t0 = 4e-9
let vsup = tran1.v(vdd)[0]
repeat 13
  if going
    let fhz = fghz*1e9
    alterparam fosc = $&fhz
    reset
    let tstep = 1/(fhz*200)
    let tstop = t0 + 24/fhz
    destroy all
    tran $&tstep $&tstop
    let win = (time ge t0) and (time lt t0 + 20/fhz)
    let qhigh = v(q) gt vsup/2
    let n = length(qhigh)
    let edges = ((qhigh[1,n-1] - qhigh[0,n-2]) gt 0.5)*win[1,n-1]
    let rises = mean(edges)*(n-1)
    let stamps = time[1,n-1]*edges
    let first = vecmin(stamps + 1*(1 - edges))
    let last = vecmax(stamps)
    let spacing = (last - first)*fhz/max(rises - 1, 1)
    let top = vecmax(v(q)*win)
    let bottom = vecmin(v(q) + 2*vsup*(1 - win))
    let ok = (abs(rises - 10) lt 0.5) and (abs(spacing - 2) lt 0.05) and (top gt 0.9*vsup) and (bottom lt 0.1*vsup)
    set divides = "$&ok"
    setplot const
    if $divides
      let fmax_ghz = fghz
      if fghz lt 3.01
        let toggle_3ghz = 1
      end
    else
      let going = 0
    end
    let fghz = fghz + 0.25
  end
end
print toggle_3ghz fmax_ghz
.endc

.end
