* One track-and-hold with the bench's source impedances and load
.subckt th_bench vsrc vrefsrc clksrc selin selgnd selref vout vdd vss rsrc=1k cload=2p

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
Cload vout vss {cload}

Xth vin vref vcm ibias clk sel_in sel_gnd sel_ref vout vdd vss track_hold
.ends


* The ADC's array, switched: disconnected in track while the ADC converts, connected again from 20 ns
* after the falling clk, holding the previous sample's charge, until the rising clk at which the ADC
* samples. A unit whose array is switched gets cload=1f, and sar_on is the bench's control.
.subckt sar_array vout sar_on vdd vss
XNsar vout sar_on array vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XPsar vout sar_off array vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
XNsar_inv sar_off sar_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPsar_inv sar_off sar_on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Carray array vss 2p
.ends


* The sampler with the bench's source impedances and load. rst_n and test come from the chip's logic, and
* valid drives one gate of the ADC's logic.
.subckt sampler_bench vsrc vrefsrc clksrc rstsrc testsrc vout valid vdd vss rsrc=1k cload=2p
Rin vsrc vin {rsrc}
Rref vrefsrc vref 100
Rclk clksrc clk 50
Rrst rstsrc rst_n 1k
Rtest testsrc test 1k
Ecm cmsrc vss vdd vss 0.5
Rcm cmsrc vcm 1k
Ibias vdd ibias 10u
Cload vout vss {cload}
Cvalid valid vss 5f
Xsampler vin vref vcm ibias clk rst_n test vout valid vdd vss sampler
.ends
