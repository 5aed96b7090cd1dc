pucon duty cycle, tank_buffer to out_buffer into 250 ff

* 1.2 v peak differential is the tank swing at tt, and it serves every corner because the
* buffers are ac coupled: at tt the duty moved by 0.02% between 0.8 and 1.6 v peak differential
.param fosc=2.56e9 swing=0.6 rtank=160

* tank sides in antiphase, each through one side of the tank at resonance (q 10, 2 nh)
vdd vdd 0 {vdd}
vtankp srcp 0 sin({vdd/2} {swing} {fosc} 0 0 0)
vtankn srcn 0 sin({vdd/2} {swing} {fosc} 0 0 180)
rtankp srcp outp {rtank}
rtankn srcn outn {rtank}

xbufp outp ckp vdd 0 tank_buffer
xbufn outn ckn vdd 0 tank_buffer
xdiv2 ckp clk_half clk_halfb vdd 0 div2
xout clk_half clk_out vdd 0 out_buffer
xdiv16 clk_half fb_clk vdd 0 div16
cload clk_out 0 250f

* wires as in pucon_analog
cckn ckn 0 {wire*2f}
cwckp ckp 0 {wire*4f}
cwhalf clk_half 0 {wire*6f}
cwfb fb_clk 0 {wire*10f}
cpd fb_clk 0 5f $ bbpd d pin with its own wire

* 4 ps steps, 98 a tank cycle, take about half the processor time of 2 ps, and moved the 48
* duties of tt, ss and ff by at most 0.0073 points against it
* the fifth rise after 4 ns comes by 7.91 ns at the latest (4 ns, one period and four more of
* clk_out), so the run ends at 8.2 ns
.options method=trap
.tran 4p 8.2n

.control
run
let half = v(vdd)[0]/2
meas tran rise1 when v(clk_out)=half rise=1 td=4n
meas tran fall1 when v(clk_out)=half fall=1 td=rise1
meas tran rise5 when v(clk_out)=half rise=5 td=4n
let duty_pct = 100*(fall1 - rise1)/((rise5 - rise1)/4)
print duty_pct
* the bench's own processor time
rusage trantime
.endc

.end
