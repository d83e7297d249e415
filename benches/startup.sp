Start-up: 12 periods after a supply ramp from all nodes at 0, with 3.3 V at the input
.option num_threads=1
.include cells/bsw.spice
.include cells/track_hold.spice
.include benches/fixture.spice

Vdd vdd 0 pwl(0 0 200n {vdd})
Vclk clk_a 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
Vref vref_a 0 1.65
Vsel sel_a 0 pwl(0 0 200n {vdd})
Vin vsrc_a 0 3.3
Xa vsrc_a vref_a clk_a sel_a 0 0 vout_a vdd 0 th_bench

.control
save time vdd clk_a vsrc_a vref_a vout_a xa.xth.en_in xa.xth.en_gnd xa.xth.en_ref
tran 5n 12.6u uic
write wave.raw
.endc
.end
