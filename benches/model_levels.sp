Track-and-hold at the model's five input levels
.option num_threads=1
* KLU gives the held samples of Sparse to a few uV in about a sixth less time.
.option klu
.include cells/bsw.spice
.include cells/track_hold.spice
.include benches/fixture.spice

Vdd vdd 0 {vdd}
Vclk clk_a 0 pulse(0 {vdd} 0 1n 1n 499n 1u)
Vref vref_a 0 1.65
Vsel vsel_a 0 {vdd}

* level changes in mid-hold, so each track sees a settled source
Vin vsrc_a 0 pwl(0 0 1.75u 0 1.751u 0.825 2.75u 0.825 2.751u 1.65 3.75u 1.65 3.751u 2.475
+ 4.75u 2.475 4.751u 3.3)

Xa vsrc_a vref_a clk_a vsel_a 0 0 vout_a vdd 0 th_bench

.control
save time vdd clk_a vsrc_a vref_a vout_a xa.xth.en_in xa.xth.en_gnd xa.xth.en_ref
tran 5n 6.01u
write wave.raw
.endc
.end
