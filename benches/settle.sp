Settling after full-scale steps, against five periods later and against stretched track and hold
.option num_threads=1
.include cells/bsw.spice
.include cells/track_hold.spice
.include benches/fixture.spice

Vdd vdd 0 {vdd}

* unit a at 1 MS/s: up before period 2, down before period 8
Vclk_a clk_a 0 pulse(0 {vdd} 0 1n 1n 499n 1u)
Vref_a vref_a 0 1.65
Vin_a vsrc_a 0 pwl(0 0 1.75u 0 1.751u 3.3 7.75u 3.3 7.751u 0)
Vsel_a sel_a 0 {vdd}
Xa vsrc_a vref_a clk_a sel_a 0 0 vout_a vdd 0 th_bench

* unit b: the same steps, each sampled with 2 us of track and 2 us of hold
Vclk_b clk_b 0 pwl(0 0 1n {vdd} 0.5u {vdd} 0.501u 0 1u 0 1.001u {vdd} 1.5u {vdd} 1.501u 0
+ 2u 0 2.001u {vdd} 4u {vdd} 4.001u 0 6u 0 6.001u {vdd} 6.5u {vdd} 6.501u 0 7u 0 7.001u {vdd}
+ 9u {vdd} 9.001u 0 11u 0 11.001u {vdd} 11.5u {vdd} 11.501u 0 12u 0 12.001u {vdd}
+ 12.5u {vdd} 12.501u 0 13u 0 13.001u {vdd} 13.5u {vdd} 13.501u 0)
Vref_b vref_b 0 1.65
Vin_b vsrc_b 0 pwl(0 0 1.75u 0 1.751u 3.3 6.75u 3.3 6.751u 0)
Xb vsrc_b vref_b clk_b sel_a 0 0 vout_b vdd 0 th_bench

.control
save time vdd clk_a vsrc_a vref_a vout_a xa.xth.en_in xa.xth.en_gnd xa.xth.en_ref
save clk_b vsrc_b vref_b vout_b xb.xth.en_in xb.xth.en_gnd xb.xth.en_ref
tran 5n 14.01u
write wave.raw
.endc
.end
