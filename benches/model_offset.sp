Offset and slew of the attenuator and amplifier, clocked by cgen, for the model
.option num_threads=1
* KLU gives the held samples of Sparse to a few uV in about a sixth less time.
.option klu
.include cells/bsw.spice

* ron, the input switch at 1.65 V, is set by the model bench ahead of this deck
* top follows its source through the bench's 1 kOhm, the macro's input filter and ron. The source is
* vref but in the tracks of periods 4 and 5, where it is 0 V and 3.3 V, so the holds of periods 3 to 5
* hold vref, then slew up and down by a third of 1.65 V. It returns to vref 20 ns into each hold, well after
* p1e has fallen, and takes the place of the reference switch.
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 0 1n 1n 499n 1u)
Vsel sel_in 0 {vdd}
Ibias 0 ibias 10u
Ecm cmsrc 0 vdd 0 0.5
Rcm cmsrc vcm 1k
Vtop src 0 pwl(0 1.65 3u 1.65 3.001u 0 3.52u 0 3.521u 1.65 4u 1.65 4.001u 3.3 4.52u 3.3 4.521u 1.65)
Rsrc src vin 1k
XRin vin vin_filt 0 sky130_fd_pr__res_high_po w=1 l=6
XCin vin_filt 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Rsw vin_filt top {ron}

Xcgen clk sel_in 0 0 en_in en_gnd en_ref p1e p1e_b p1 p2 vdd 0 cgen
Xatten top vx vout vcm p1e p1e_b p1 en_gnd pw_az vdd 0 atten
Xatten_well pw_az vdd atten_well
Xamp vcm vx vout vbn vdd 0 amp
Xbias ibias vbn vdd 0 bias
Cw_top top 0 20f
Cw_vx vx 0 20f
Cw_vout vout 0 20f
Cw_vbn vbn 0 20f
Cw_en_gnd en_gnd 0 20f
Cw_p1e p1e 0 20f
Cw_p1e_b p1e_b 0 20f
Cload vout 0 2p

.control
save time clk vdd vcm top vout
tran 1n 5.01u
write offset.raw
.endc
.end
