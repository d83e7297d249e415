Supply power over five periods of full-scale samples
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
Vin vsrc_a 0 pulse(0 3.3 0.75u 1n 1n 999n 2u)
Xa vsrc_a vref_a clk_a sel_a 0 0 vout_a vdd 0 th_bench

* the bias current comes from vdd inside the fixture, so i(vdd) carries it
.control
save time vdd vdd#branch
tran 5n 6u
write wave.raw
.endc
.end
