* One track-and-hold with the bench's source impedances and load
.subckt th_bench vsrc vrefsrc clksrc selin selgnd selref vout vdd vss rsrc=1k

* sources
Rin vsrc vin {rsrc}
Rref vrefsrc vref 100
Rclk clksrc clk 50
Rsel_in selin sel_in 10k
Rsel_gnd selgnd sel_gnd 10k
Rsel_ref selref sel_ref 10k
Ecm cmsrc vss vdd vss 0.5
Rcm cmsrc vcm 1k
Ibias vdd ibias 10u

* SAR array
Cload vout vss 2p

Xth vin vref vcm ibias clk sel_in sel_gnd sel_ref vout vdd vss track_hold
.ends
