* Track-and-hold with its test-mode sequencer
.subckt sampler vin vref vcm ibias clk rst_n test vout valid vdd vss

Xth vin vref vcm ibias clk sel_in sel_gnd sel_ref vout vdd vss track_hold
Xseq clk rst_n test sel_in sel_gnd sel_ref valid vdd vss seq

* wiring between blocks, estimates
Cw_sel_in sel_in vss 20f
Cw_sel_gnd sel_gnd vss 20f
Cw_sel_ref sel_ref vss 20f
.ends
