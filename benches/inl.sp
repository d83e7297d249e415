Input-referred INL over a 33-level staircase from 0 to 3.3 V, one level a period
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

* staircase of 3.3/32 V, stepping in mid-hold with 1 ns ramps, 0 V in periods 0 and 1
Bin vsrc_a 0 V = 0.103125 * max(0, min(32, floor(time * 1e6 + 0.25) - 2
+ + min(1, (time * 1e6 + 0.25 - floor(time * 1e6 + 0.25)) * 1e3)))

Xa vsrc_a vref_a clk_a sel_a 0 0 vout_a vdd 0 th_bench

.control
save time vdd clk_a vsrc_a vref_a vout_a xa.xth.en_in xa.xth.en_gnd xa.xth.en_ref
tran 5n 34.01u
write wave.raw
.endc
.end
