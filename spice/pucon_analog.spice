.subckt pucon_analog vdda vss ref_in clk_out ref_clk fb_clk early pvt0 pvt1 pvt2 pvt3 pvt4 pvt5 pvt6
+ pvt7 acq0 acq1 acq2 acq3 acq4 acq5 acq6 acq7 acq8 acq9 acq10 acq11 acq12 acq13 acq14 acq15 acq16
+ acq17 acq18 acq19 acq20 acq21 acq22 acq23 acq24 acq25 acq26 acq27 acq28 acq29 acq30 acq31 acq32
+ acq33 acq34 acq35 acq36 acq37 acq38 acq39 acq40 acq41 acq42 acq43 acq44 acq45 acq46 acq47 acq48
+ acq49 acq50 acq51 acq52 acq53 acq54 acq55 acq56 acq57 acq58 acq59 acq60 acq61 acq62 acq63 trk0
+ trk1 trk2 trk3 trk4 trk5 trk6 trk7 trk8 trk9 trk10 trk11 trk12 trk13 trk14 trk15 trk16 trk17 trk18
+ trk19 trk20 trk21 trk22 trk23 trk24 trk25 trk26 trk27 trk28 trk29 trk30 trk31 trk32 trk33 trk34
+ trk35 trk36 trk37 trk38 trk39 trk40 trk41 trk42 trk43 trk44 trk45 trk46 trk47 trk48 trk49 trk50
+ trk51 trk52 trk53 trk54 trk55 trk56 trk57 trk58 trk59 trk60 trk61 trk62 trk63 ibias0 ibias1 en

* oscillator
xdco outp outn pvt0 pvt1 pvt2 pvt3 pvt4 pvt5 pvt6 pvt7 acq0 acq1 acq2 acq3 acq4 acq5 acq6 acq7 acq8
+ acq9 acq10 acq11 acq12 acq13 acq14 acq15 acq16 acq17 acq18 acq19 acq20 acq21 acq22 acq23 acq24
+ acq25 acq26 acq27 acq28 acq29 acq30 acq31 acq32 acq33 acq34 acq35 acq36 acq37 acq38 acq39 acq40
+ acq41 acq42 acq43 acq44 acq45 acq46 acq47 acq48 acq49 acq50 acq51 acq52 acq53 acq54 acq55 acq56
+ acq57 acq58 acq59 acq60 acq61 acq62 acq63 trk0 trk1 trk2 trk3 trk4 trk5 trk6 trk7 trk8 trk9 trk10
+ trk11 trk12 trk13 trk14 trk15 trk16 trk17 trk18 trk19 trk20 trk21 trk22 trk23 trk24 trk25 trk26
+ trk27 trk28 trk29 trk30 trk31 trk32 trk33 trk34 trk35 trk36 trk37 trk38 trk39 trk40 trk41 trk42
+ trk43 trk44 trk45 trk46 trk47 trk48 trk49 trk50 trk51 trk52 trk53 trk54 trk55 trk56 trk57 trk58
+ trk59 trk60 trk61 trk62 trk63 ibias0 ibias1 en vdda vss dco

* tank buffers, the second one balances the tank
xbufp outp ckp vdda vss tank_buffer
xbufn outn ckn vdda vss tank_buffer
cckn ckn vss {wire*2f} $ stands for the div2 input wire on the balancing side

* output and feedback dividers
xdiv2 ckp clk_half clk_halfb vdda vss div2
xout clk_half clk_out vdda vss out_buffer
xdiv16 clk_half fb_clk vdda vss div16

* phase detector and reference
xref ref_in ref_clk vdda vss ref_buffer
xbbpd fb_clk ref_clk early vdda vss bbpd

* routing between blocks
cwckp ckp vss {wire*4f} $ tank buffer to div2, about 40 um
cwhalf clk_half vss {wire*6f} $ div2 to out_buffer and div16
cwfb fb_clk vss {wire*10f} $ div16 to the phase detector, about 100 um
cwref ref_clk vss {wire*10f} $ reference to the phase detector and logic
.ends
