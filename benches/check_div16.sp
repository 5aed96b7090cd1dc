div16 check, 1.28 ghz clock into div16 with the bbpd d input as load

.param fin=1.28e9 tedge=60p fref=80e6

vdd vdd 0 {vdd}
vdd_div vdd_div 0 {vdd}
vfreq freq 0 {fin*1e-9}
vclk sclk 0 pulse(0 {vdd} 0.2n {tedge} {tedge} {0.5/fin-tedge} {1/fin})
rclk sclk clk 50
vref sref 0 pulse(0 {vdd} 1n 100p 100p {0.5/fref-100p} {1/fref})
rref sref ref 50

xdiv clk fb vdd_div 0 div16
xpd fb ref early vdd 0 bbpd
cearly early 0 5f

.options method=trap
.tran 1p 40n

.control
run
let vsup = v(vdd)[0]
let half = vsup/2
let period = 1e-9/v(freq)[0]
let t0 = 14e-9

* power, delay and edges at 1.28 ghz
let t1 = t0 + 16*period
meas tran idiv avg i(vdd_div) from=$&t0 to=$&t1
let p_mw = -idiv*vsup*1e3
meas tran fb_rise when v(fb)=half rise=1 td=$&t0
let before = fb_rise - period
meas tran clk_rise when v(clk)=half rise=1 td=$&before
let clk_fb_ps = (fb_rise - clk_rise)*1e12
let lo = 0.2*vsup
let hi = 0.8*vsup
meas tran rise_lo when v(fb)=lo rise=1 td=$&t0
meas tran rise_hi when v(fb)=hi rise=1 td=$&rise_lo
meas tran fall_hi when v(fb)=hi fall=1 td=$&t0
meas tran fall_lo when v(fb)=lo fall=1 td=$&fall_hi
let rise_ps = (rise_hi - rise_lo)*1e12
let fall_ps = (fall_lo - fall_hi)*1e12
print p_mw clk_fb_ps rise_ps fall_ps

* division test from 1.5 ghz up in 0.5 ghz steps, stopping at the first miss
* fb must show at least three rising edges 16 clock periods apart in a 52-period window
setplot const
let fmax_ghz = 0
let divide_1g5 = 0
let fghz = 1.5
let going = 1
let vsup = tran1.v(vdd)[0]
repeat 6
  if going
    let fhz = fghz*1e9
    alterparam fin = $&fhz
    reset
    let tstep = 1/(fhz*200)
    let start = 2e-9 + 20/fhz
    let tstop = start + 52/fhz
    destroy all
    tran $&tstep $&tstop
    let win = (time ge start)
    let high = v(fb) gt vsup/2
    let n = length(high)
    let edges = ((high[1,n-1] - high[0,n-2]) gt 0.5)*win[1,n-1]
    let count = mean(edges)*(n-1)
    let stamps = time[1,n-1]*edges
    let first = vecmin(stamps + 1*(1 - edges))
    let last = vecmax(stamps)
    let spacing = (last - first)*fhz/max(count - 1, 1)
    let ok = (count ge 2.5) and (abs(spacing - 16) lt 0.3)
    set divides = "$&ok"
    setplot const
    if $divides
      let fmax_ghz = fghz
      if fghz lt 1.51
        let divide_1g5 = 1
      end
    else
      let going = 0
    end
    let fghz = fghz + 0.5
  end
end
print divide_1g5 fmax_ghz
.endc

.end
