bbpd check, fb edge against the rising reference edge, early into one logic input

.param skew=20p fref=80e6 tedge=50p

* d is low at the first sample, rises skew ahead of the second and falls before the fourth
vdd vdd 0 {vdd}
vdd_pd vdd_pd 0 {vdd}
vck sck 0 pulse(0 {vdd} 1n {tedge} {tedge} {0.5/fref-tedge} {1/fref})
rck sck ck 50
vd sp 0 dc 0 ac 1 pulse(0 {vdd*(1-sweep)} {1n+1/fref-skew} {tedge} {tedge} {1.5/fref} {4/fref})
rd sd d 50

* hysteresis sweep source in series with vd, silent unless sweep=1
* the spacing grows from 0.1 ps at centre to 1 ps at 6 ps away, so one run
* resolves a small hysteresis and still brackets a large one
.param sweep=0 centre=0 steps=31 fine=0.1p coarse=1.3333e-15
.csparam steps={steps}
.csparam period={1/fref}
.func cycle(t) {floor((t - 1n)*fref + 0.25)}
.func place(k) {min(k - 1, 2*steps - k) - (steps - 1)/2}
.func lead(k) {centre + fine*place(k) + coarse*place(k)**3}
.func late_by(t) {t - 1n - cycle(t)/fref + lead(cycle(t))}
.func ramp(u) {min(max(u, 0), 1)}
bsweep sd sp v = {vdd*sweep}*(ramp(late_by(time)/tedge) - ramp((late_by(time) - 0.5/fref)/tedge))*(cycle(time) > 0 && cycle(time) <= 2*steps ? 1 : 0)

xpd d ck early vdd_pd 0 bbpd

* load inverter
xlp eb early vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln eb early 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sparse solver, because klu breaks the noise analysis
.options method=trap sparse
.tran 1p 51n

.control

* sample times just before the second and third rising ck
* they live in the const plot, because every tran opens a new plot
setplot const
let before_second = 13.49e-9
let late = 25.99e-9

* fb 20 ps ahead, decisions and latch delays
run
let vsup = v(vdd)[0]
let half = vsup/2
meas tran first find v(early) at=$&before_second
meas tran second find v(early) at=$&late
meas tran idd avg i(vdd_pd) from=1e-9 to=51e-9
meas tran ckf2 when v(ck)=half fall=2
meas tran eup when v(early)=half rise=1 td=$&ckf2
meas tran ckf4 when v(ck)=half fall=4
meas tran edn when v(early)=half fall=1 td=$&ckf4
let lead_ok = (first lt 0.1*vsup) and (second gt 0.9*vsup)
let latch_rise_ps = (eup - ckf2)*1e12
let latch_fall_ps = (edn - ckf4)*1e12
let p_uw = -idd*vsup*1e6
print lead_ok latch_rise_ps latch_fall_ps p_uw
setplot const
let vsup = tran1.v(vdd)[0]

* fb 20 ps behind
alterparam skew = -20p
reset
destroy all
tran 1p 26.1n
meas tran second find v(early) at=$&late
let lag_ok = second lt 0.1*vsup
print lag_ok

* skew where early reaches 10% and 90% of vdd at the next rising ck, by bisection
foreach k 1 9
  setplot const
  let low = -50e-12
  let high = 30e-12
  repeat 16
    setplot const
    let mid = (low + high)/2
    alterparam skew = $&mid
    reset
    destroy all
    tran 1p 26.1n
    meas tran level find v(early) at=$&late
    let above = level gt $k*vsup/10
    set upper = "$&above"
    setplot const
    if $upper
      let high = mid
    else
      let low = mid
    end
  end
  let cross$k = (low + high)/2
end
setplot const
let search_ok = (cross1 gt -49e-12) and (cross9 lt 29e-12)
let aperture_ps = (cross9 - cross1)*1e12
let offset_ps = (cross9 + cross1)/2*1e12
print search_ok aperture_ps offset_ps

* noise estimate from the first-stage output noise at its trip point, referred to d and divided by the d slope
* values cross plots as variables, because each analysis opens a new plot
dc vd 0 $&vsup 1m
let gap = v(xpd.x) - v(d)
meas dc vtrip when gap=0
let slope_x = deriv(v(xpd.x))
meas dc gain find slope_x when gap=0
let va = vtrip - 0.05
let vb = vtrip + 0.05
set trip = "$&vtrip"
set below_trip = "$&va"
set above_trip = "$&vb"
let gain_abs = abs(gain)
set stage_gain = "$&gain_abs"
alterparam skew = 20p
reset
tran 1p 14n
meas tran ta when v(d)=$below_trip rise=1
meas tran tb when v(d)=$above_trip rise=1
let slope = 0.1/(tb - ta)
set slope_d = "$&slope"
alter vd dc = $trip
noise v(xpd.x) vd dec 20 1e6 1e11
let noise_ps = onoise_total/$stage_gain/$slope_d*1e12
print noise_ps

* hysteresis, flip skews from a sweep up then down in one transient
* up_flip less down_flip is positive when the detector holds on to its last decision
setplot const
let centre_s = offset_ps*1e-12
alterparam centre = $&centre_s
alterparam sweep = 1
reset
destroy all
let cycles = 2*steps
let stop = 1n + (cycles + 1)*period
tran 1p $&stop
let half = vsup/2
let k = 1
let previous = 0
let last_lead = 0
let up_changes = 0
let down_changes = 0
let up_flip = 0
let down_flip = 0
let meas_ok = 1
repeat $&cycles
  let k_ck = k + 1
  set edge_d = "$&k"
  set edge_ck = "$&k_ck"
  let t_ck = -1
  let t_d = -1
  meas tran t_ck when v(ck)=half rise=$edge_ck
  meas tran t_d when v(d)=half rise=$edge_d
  let t_read = t_ck + 0.75*period
  let level = -1
  meas tran level find v(early) at=$&t_read
  let lead = t_ck - t_d
  let meas_ok = meas_ok and (t_ck gt 0) and (t_d gt 0) and (level gt -0.5) and (abs(lead) lt 50e-12)
  let decision = level gt half
  if decision ne previous
    if k le steps
      let up_changes = up_changes + 1
      let up_flip = (lead + last_lead)/2
    else
      let down_changes = down_changes + 1
      let down_flip = (lead + last_lead)/2
    end
  end
  let previous = decision
  let last_lead = lead
  let k = k + 1
end
let sweep_ok = meas_ok and (up_changes eq 1) and (down_changes eq 1)
let up_flip_ps = up_flip*1e12
let down_flip_ps = down_flip*1e12
print sweep_ok up_changes down_changes up_flip_ps down_flip_ps
if sweep_ok
  let hysteresis_ps = up_flip_ps - down_flip_ps
  print hysteresis_ps
end
.endc

.end
