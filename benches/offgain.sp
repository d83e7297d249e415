Offset and gain error from samples at 0, 1.65 and 3.3 V
.option num_threads=1
* KLU gives the held samples of Sparse to a few uV in about a sixth less time.
.option klu
.include cells/bsw.spice
.include cells/track_hold.spice
.include benches/fixture.spice

Vdd vdd 0 {vdd}
Vclk clk_a 0 pulse(0 {vdd} 0 1n 1n 499n 1u)
Vref vref_a 0 1.65
Vsel sel_a 0 {vdd}
Vin vsrc_a 0 pwl(0 0 1.75u 0 1.751u 1.65 2.75u 1.65 2.751u 3.3)
Xa vsrc_a vref_a clk_a sel_a 0 0 vout_a vdd 0 th_bench

.control
save time vdd clk_a vsrc_a vref_a vout_a xa.xth.en_in xa.xth.en_gnd xa.xth.en_ref
tran 5n 4.01u
write wave.raw
.endc
.end
