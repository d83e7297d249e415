Start-up: 12 periods after a supply ramp from all nodes at 0, with 3.3 V at the input
.option num_threads=1
* KLU, because the kit cells of the sequencer more than double the matrix. It gives the held samples of Sparse.
.option klu
.include cells/bsw.spice
.include cells/track_hold.spice
.include cells/seq.spice
.include cells/sampler.spice
.include benches/fixture.spice

Vdd vdd 0 pwl(0 0 200n {vdd})
Vclk clk_a 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
Vref vref_a 0 1.65
Vin vsrc_a 0 3.3

* power-on reset through the supply ramp; test stays low, so valid must stay low
Vrst rst_a 0 pwl(0 0 300n 0 301n {vdd})
Vtest test_a 0 0
Xa vsrc_a vref_a clk_a rst_a test_a vout_a valid_a vdd 0 sampler_bench

.control
save time vdd clk_a vsrc_a vref_a vout_a test_a valid_a
+ xa.xsampler.xth.en_in xa.xsampler.xth.en_gnd xa.xsampler.xth.en_ref
tran 5n 12.6u uic
write wave.raw
.endc
.end
