PUCON loop filter d_cosim smoke test

* run in the folder where pucon_dlf_cosim.vvp was built with PRESET_TRK=32
* the logic drives its pins 200 ps after the clock edge, as a bank flop would
.model dlf d_cosim simulation="ivlng" sim_args=["pucon_dlf_cosim.vvp"] delay=200p
.model to_logic adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
.model to_level dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=50p t_fall=50p

* reference clock, reset and BBPD output
* early changes on falling reference edges, as the BBPD latch drives it
vclk clk_ref 0 pulse(0 1.8 0 50p 50p 6.2n 12.5n)
vrst rst_n 0 pwl(0 0 30n 0 30.05n 1.8)
vearly early 0 pulse(0 1.8 68.75n 50p 50p 300n 1u)
vmanual manual 0 0
vstart start 0 0

abridge [start manual early rst_n clk_ref] [start_d manual_d early_d rst_n_d clk_ref_d] to_logic

adlf [start_d manual_d early_d rst_n_d clk_ref_d]
+ [
+ pvt7 pvt6 pvt5 pvt4 pvt3 pvt2 pvt1 pvt0 acq63 acq62 acq61 acq60 acq59 acq58
+ acq57 acq56 acq55 acq54 acq53 acq52 acq51 acq50 acq49 acq48 acq47 acq46
+ acq45 acq44 acq43 acq42 acq41 acq40 acq39 acq38 acq37 acq36 acq35 acq34
+ acq33 acq32 acq31 acq30 acq29 acq28 acq27 acq26 acq25 acq24 acq23 acq22
+ acq21 acq20 acq19 acq18 acq17 acq16 acq15 acq14 acq13 acq12 acq11 acq10 acq9
+ acq8 acq7 acq6 acq5 acq4 acq3 acq2 acq1 acq0 trk63 trk62 trk61 trk60 trk59
+ trk58 trk57 trk56 trk55 trk54 trk53 trk52 trk51 trk50 trk49 trk48 trk47
+ trk46 trk45 trk44 trk43 trk42 trk41 trk40 trk39 trk38 trk37 trk36 trk35
+ trk34 trk33 trk32 trk31 trk30 trk29 trk28 trk27 trk26 trk25 trk24 trk23
+ trk22 trk21 trk20 trk19 trk18 trk17 trk16 trk15 trk14 trk13 trk12 trk11
+ trk10 trk9 trk8 trk7 trk6 trk5 trk4 trk3 trk2 trk1 trk0 ]
+ dlf

* watched tracking cells, each adding 1 mA into vsum
alevel [trk28 trk29 trk30 trk31 trk32 trk33 trk34 trk35 trk36 trk37 trk38 trk39]
+ [trk_v28 trk_v29 trk_v30 trk_v31 trk_v32 trk_v33 trk_v34 trk_v35 trk_v36 trk_v37 trk_v38 trk_v39] to_level
r28 trk_v28 sum 1k
r29 trk_v29 sum 1k
r30 trk_v30 sum 1k
r31 trk_v31 sum 1k
r32 trk_v32 sum 1k
r33 trk_v33 sum 1k
r34 trk_v34 sum 1k
r35 trk_v35 sum 1k
r36 trk_v36 sum 1k
r37 trk_v37 sum 1k
r38 trk_v38 sum 1k
r39 trk_v39 sum 1k
vsum sum 0 0

.control
set num_threads=1
tran 10p 440n 0 20p

meas tran count_reset find i(vsum) at=56n
meas tran count_load find i(vsum) at=70n
meas tran count_mid find i(vsum) at=368n
meas tran count_after find i(vsum) at=440n

let trk_count_reset = floor(count_reset / 1m + 0.5)
let trk_count_load = floor(count_load / 1m + 0.5)
let trk_count_mid = floor(count_mid / 1m + 0.5)
let trk_count_after = floor(count_after / 1m + 0.5)
echo trk_count_reset = $&trk_count_reset
echo trk_count_load = $&trk_count_load
echo trk_count_mid = $&trk_count_mid
echo trk_count_after = $&trk_count_after

* The expected codes are 0 in reset, 32 at the warm start, 39 after 24 early
* samples in gear 1 and 30 after 6 late ones.
if trk_count_reset = 0 & trk_count_load = 4 & trk_count_mid = 11 & trk_count_after = 2
  echo smoke passed
else
  echo smoke failed
end
.endc

.end
