Settling after full-scale steps in one unit, against five periods later and against the same unit with stretched track and hold
.option num_threads=1
* KLU gives the held samples of Sparse to a few uV in about a sixth less time.
.option klu
.include cells/bsw.spice
.include cells/track_hold.spice
.include benches/fixture.spice

* One unit takes both references, so that under mismatch the stretched samples carry the same offset.

Vdd vdd 0 {vdd}

* 1 MS/s up to 14 us: up before period 2, down before period 8; then each step sampled with 2 us of
* track and 2 us of hold (samples held from 16 us and from 21 us)
Vclk clk_a 0 pwl(0 0 1n {vdd} 0.5u {vdd} 0.501u 0 1u 0 1.001u {vdd} 1.5u {vdd} 1.501u 0 2u 0 2.001u {vdd}
+ 2.5u {vdd} 2.501u 0 3u 0 3.001u {vdd} 3.5u {vdd} 3.501u 0 4u 0 4.001u {vdd} 4.5u {vdd} 4.501u 0
+ 5u 0 5.001u {vdd} 5.5u {vdd} 5.501u 0 6u 0 6.001u {vdd} 6.5u {vdd} 6.501u 0 7u 0 7.001u {vdd}
+ 7.5u {vdd} 7.501u 0 8u 0 8.001u {vdd} 8.5u {vdd} 8.501u 0 9u 0 9.001u {vdd} 9.5u {vdd} 9.501u 0
+ 10u 0 10.001u {vdd} 10.5u {vdd} 10.501u 0 11u 0 11.001u {vdd} 11.5u {vdd} 11.501u 0 12u 0 12.001u {vdd}
+ 12.5u {vdd} 12.501u 0 13u 0 13.001u {vdd} 13.5u {vdd} 13.501u 0 14u 0 14.001u {vdd}
+ 16u {vdd} 16.001u 0 18u 0 18.001u {vdd} 18.5u {vdd} 18.501u 0 19u 0 19.001u {vdd}
+ 21u {vdd} 21.001u 0 23u 0 23.001u {vdd})
Vref_a vref_a 0 1.65
Vin_a vsrc_a 0 pwl(0 0 1.75u 0 1.751u 3.3 7.75u 3.3 7.751u 0 13.75u 0 13.751u 3.3 18.75u 3.3 18.751u 0)
Vsel_a sel_a 0 {vdd}
Xa vsrc_a vref_a clk_a sel_a 0 0 vout_a vdd 0 th_bench

.control
save time vdd clk_a vsrc_a vref_a vout_a xa.xth.en_in xa.xth.en_gnd xa.xth.en_ref
tran 5n 23.01u
write wave.raw
.endc
.end
