Track-and-hold on a coherent sine of 15 cycles in 64 samples at 1 MS/s
.option num_threads=1
.include cells/bsw.spice
.include cells/track_hold.spice
.include benches/fixture.spice

* 3.0 Vpp at 15/64 MHz, phase zero at the fourth falling clk, after the power-up periods
* The sine runs from the start, so the first counted sample already tracks a steady sine.
Vdd vdd 0 {vdd}
Vclk clk_a 0 pulse(0 {vdd} 0 1n 1n 499n 1u)
Vref vref_a 0 1.65
Vsel sel_a 0 {vdd}
Vin vsrc_a 0 sin(1.65 1.5 234.375k 0 0 64.6875)
Xa vsrc_a vref_a clk_a sel_a 0 0 vout_a vdd 0 th_bench

.control
save time vdd clk_a vsrc_a vref_a vout_a xa.xth.en_in xa.xth.en_gnd xa.xth.en_ref
tran 5n 67.01u
write wave.raw
.endc
.end
