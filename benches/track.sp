Track-and-hold at five input levels, then a test sequence of ground, reference and input samples
.option num_threads=1
* KLU, because the kit cells of the sequencer more than double the matrix. It gives the held samples of Sparse.
.option klu
.include cells/bsw.spice
.include cells/track_hold.spice
.include cells/seq.spice
.include cells/sampler.spice
.include benches/fixture.spice

Vdd vdd 0 {vdd}
Vclk clk_a 0 pulse(0 {vdd} 0 1n 1n 499n 1u)
Vref vref_a 0 1.65

* level changes in mid-hold, so each track sees a settled source
Vin vsrc_a 0 pwl(0 0 1.75u 0 1.751u 0.825 2.75u 0.825 2.751u 1.65 3.75u 1.65 3.751u 2.475
+ 4.75u 2.475 4.751u 3.3 5.75u 3.3 5.751u 1.0)

* reset released in the first track; test raised so that the sequence takes periods 6 to 8
Vrst rst_a 0 pwl(0 0 0.2u 0 0.201u {vdd})
Vtest test_a 0 pwl(0 0 3.2u 0 3.201u {vdd})

Xa vsrc_a vref_a clk_a rst_a test_a vout_a valid_a vdd 0 sampler_bench

.control
save time vdd clk_a vsrc_a vref_a vout_a test_a valid_a
+ xa.xsampler.xth.en_in xa.xsampler.xth.en_gnd xa.xsampler.xth.en_ref
tran 5n 10.01u
write wave.raw
.endc
.end
