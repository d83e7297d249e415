Input current of the track-and-hold at four steady input levels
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

* two periods a level, changing in mid-hold, the second one measured
Vin vin_a 0 pwl(0 0 3.75u 0 3.751u 1.65 5.75u 1.65 5.751u 3.3 7.75u 3.3 7.751u 3.47)

* 0 V sense source, current into the macro
Vsense vin_a vsrc_a 0
Xa vsrc_a vref_a clk_a sel_a 0 0 vout_a vdd 0 th_bench

.control
save time vdd clk_a vsrc_a i(vsense) xa.xth.en_in xa.xth.en_gnd xa.xth.en_ref
tran 5n 9.75u
write wave.raw
.endc
.end
