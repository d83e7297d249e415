Input-referred noise at 105 C, estimated from .noise
.option num_threads=1
.include cells/bsw.spice

* ngspice has no periodic noise analysis, so this is an estimate. Both terms are integrated
* from 1 Hz, so 1/f noise that autozeroing partly cancels is counted in full.
*
* Track term. S_az freezes the charge on vx, which reaches vout in hold as
* ((Cs + Cp + Cf) dvx - Cs dtop - Cf dvout)/Cf. Bqt forms that in the track circuit, so the
* noise of the three nodes adds with its correlation. The charge on the amplifier side of vx
* (its input gate and the vx wire) is integrated from the current in Vsmt, and Cs, Cf and the
* rest of Cp are measured on a copy of atten in hold.
*
* We add no kT/Cs. The feed resistor of top carries the thermal noise of the source and the
* switch, and its share of the track term already is the top-plate kT/C, so kT/Cs would
* count it twice. The 1 kOhm of the source is counted as ours, which keeps the estimate
* conservative. The own row noise_charge checks the combination on a passive network.
*
* Hold term. The hold output noise counts 3 times at the input. vx is held at DC only by
* the noiseless 1 GOhm of Gdch, which Cf bypasses from about 50 Hz up. We leave the band
* below 1 kHz in although a hold lasts 500 ns, and print it apart. With 1 TOhm the leakage
* of the well ties into vx railed vout in the operating point at ff_hot.

.param vin=1.65 vref=1.65

* set in .control from the measurements below, before op and .noise
.param ron=0 cs=1p cf=3p cpa=0

* supply and bias
Vdd vdd 0 {vdd}
Ibt 0 ibt 10u
Ibh 0 ibh 10u
Xbt ibt vbnt vdd 0 bias
Xbh ibh vbnh vdd 0 bias

* track, S_az on, top from vin through the macro's input filter, 1 kOhm and the input switch
* The source resistor sits after the filter capacitor here, which leaves it unfiltered and so errs high.
Vcmt cmt 0 dc {vdd/2} ac 1
Rcmt cmt vcmt 1k
Vtopt srct 0 {vin}
XRft srct filtt 0 sky130_fd_pr__res_high_po w=1 l=6
XCft filtt 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Rtopt filtt topt {1k+ron}
Xattt topt vxt voutt vcmt vdd 0 vdd 0 pwt vdd 0 atten
Xattt_well pwt vdd atten_well
Vsmt vxt vxmt 0
Xampt vcmt vxmt voutt vbnt vdd 0 amp
Cwtt topt 0 20f
Cwxt vxmt 0 20f
Cwot voutt 0 20f
CLt voutt 0 2p

* frozen charge, referred to the output
Fqt 0 qgt Vsmt 1
Cqt qgt 0 {cf}
Gqt qgt 0 qgt 0 1e-15
Bqt qt 0 v = ((cs + cpa + cf)*v(vxt) - cs*v(topt) - cf*v(voutt))/cf + v(qgt)

* hold, S_az off, top from vref through 100 Ohm and the reference switch
* The transconductor holds vx at vout at DC only, and makes no noise.
Vcmh cmh 0 dc {vdd/2} ac 1
Rcmh cmh vcmh 1k
Vtoph srch 0 {vref}
Rtoph srch toph {100+ron}
Xatth toph vxh vouth vcmh 0 vdd 0 0 pwh vdd 0 atten
Xatth_well pwh vdd atten_well
Xamph vcmh vxh vouth vbnh vdd 0 amp
Cwth toph 0 20f
Cwxh vxh 0 20f
Cwoh vouth 0 20f
CLh vouth 0 2p
Gdch vxh 0 vxh vouth 1e-9

* copy of atten in hold for the vx capacitances, each port driven in turn
Vtc topc 0 dc {vref} ac 0
Vxc vxc 0 dc {vdd/2} ac 0
Voc voutc 0 dc {vdd/2} ac 0
Vcmc cmc 0 {vdd/2}
Xattc topc vxc voutc cmc 0 vdd 0 0 pwc vdd 0 atten
Xattc_well pwc vdd atten_well

* input switch at 1.65 V behind the input filter, clocked as in the macro, 20 uA drawn from out late in
* the sixth track. Only its ports are used, because its inner nodes change with the cell.
Vswi swsrc 0 {vin}
Rswi swsrc swi 1k
XRswf swi swf 0 sky130_fd_pr__res_high_po w=1 l=6
XCswf swf 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Vswen swen 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
Xsw swf swo swen swen vdd 0 bsw
Vswa swo swl 0
Cswl swl 0 1p
Iswl swl 0 pwl(0 0 5.8u 0 5.81u 20u)

* run temperature in kelvin
Btk tk 0 v = temper + 273.15

.control
* switch on-resistance from its terminals
save swf swo vswa#branch
tran 0.2n 6u
let drop = v(swf) - v(swo)
let drop_idle = -1
let drop_load = -1
let i_idle = -1
let i_load = -1
meas tran drop_idle avg drop from=5.70u to=5.79u
meas tran drop_load avg drop from=5.90u to=5.99u
meas tran i_idle avg i(vswa) from=5.70u to=5.79u
meas tran i_load avg i(vswa) from=5.90u to=5.99u
if drop_idle = -1 or drop_load = -1 or i_idle = -1 or i_load = -1
  echo "noise: no on-resistance from the switch run"
  quit 1
end
let ron = (drop_load - drop_idle)/(i_load - i_idle)
if ron <= 0
  echo "noise: no on-resistance from the switch run"
  quit 1
end
set ron_ohm = $&ron
delete all

* vx capacitances at 100 kHz, from the current into vx of the copy
alter @vxc[acmag] = 1
ac lin 1 100k 100k
let c = -imag(i(vxc))/(2*pi*100e3)
set cxx_f = $&c
alter @vxc[acmag] = 0
alter @vtc[acmag] = 1
ac lin 1 100k 100k
let c = imag(i(vxc))/(2*pi*100e3)
set cs_f = $&c
alter @vtc[acmag] = 0
alter @voc[acmag] = 1
ac lin 1 100k 100k
let c = imag(i(vxc))/(2*pi*100e3)
set cf_f = $&c
let c = $cxx_f - $cs_f - $cf_f
set cpa_f = $&c

alterparam ron = $ron_ohm
alterparam cs = $cs_f
alterparam cf = $cf_f
alterparam cpa = $cpa_f
reset

op
let temp_k = v(tk)
let ron = $ron_ohm
let cs = $cs_f
let cf = $cf_f
let cpa = $cpa_f
let rfeed_track = @rtopt[resistance]
let rfeed_hold = @rtoph[resistance]
let cint = @cqt[capacitance]
write noise_op.raw temp_k ron cs cf cpa rfeed_track rfeed_hold cint

* track, frozen charge
noise v(qt) vcmt dec 20 1 100g 1
write noise_track.raw

* hold, output
noise v(vouth) vcmh dec 20 1 100g 1
write noise_hold.raw

* hold, output below 1 kHz
noise v(vouth) vcmh dec 20 1 1k 1
write noise_hold_lf.raw
.endc
.end
