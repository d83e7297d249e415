Input-referred noise at 105 C, estimated from .noise
.option num_threads=1

* ngspice has no periodic noise analysis, so this is an estimate. We take the rms noise
* on vx in track as what S_az freezes when it opens, add the rms output noise in hold and
* kT/Cs of the sampling switch. Both bands start at 1 Hz, so 1/f noise that autozeroing
* would partly cancel is counted in full. measure/noise.py sums and checks the terms.

* Measured on-resistance of the bootstrapped switches. Replace it when bsw changes.
.param ron=500
.param vin=1.65 vref=1.65

* supply and bias
Vdd vdd 0 {vdd}
Ibt 0 ibt 10u
Ibh 0 ibh 10u
Xbt ibt vbnt vdd 0 bias
Xbh ibh vbnh vdd 0 bias

* track, S_az on, top from vin through 1 kOhm and the input switch
Vcmt cmt 0 dc {vdd/2} ac 1
Rcmt cmt vcmt 1k
Vtopt srct 0 {vin}
Rtopt srct topt {1k+ron}
Xattt topt vxt voutt vdd 0 0 vdd 0 atten
Xampt vcmt vxt voutt vbnt vdd 0 amp
CLt voutt 0 2p

* hold, S_az off, top from vref through 100 Ohm and the reference switch
* The transconductor holds vx at vout at DC only, and makes no noise.
Vcmh cmh 0 dc {vdd/2} ac 1
Rcmh cmh vcmh 1k
Vtoph srch 0 {vref}
Rtoph srch toph {100+ron}
Xatth toph vxh vouth 0 vdd 0 vdd 0 atten
Xamph vcmh vxh vouth vbnh vdd 0 amp
CLh vouth 0 2p
Gdch vxh 0 vxh vouth 1e-12

* run temperature in kelvin
Btk tk 0 v = temper + 273.15

.control
op

* capacitances for the input referral
* These are the only device names in the deck. Cp is the hold-state vx parasitic: the
* input gate, the S_az drains and 5 fF of wire.
let temp_k = v(tk)
let cs = @c.xatth.xcs.c1[capacitance]
let cf = @c.xatth.xcf1.c1[capacitance] + @c.xatth.xcf2.c1[capacitance] + @c.xatth.xcf3.c1[capacitance]
let cp = abs(@m.xamph.xm2.msky130_fd_pr__nfet_01v8_lvt[cgg]) + abs(@m.xatth.xnaz.msky130_fd_pr__nfet_01v8_lvt[cdd]) + abs(@m.xatth.xpaz.msky130_fd_pr__pfet_01v8_lvt[cdd]) + 5e-15
write noise_op.raw temp_k cs cf cp

* track, noise on vx
noise v(vxt) vcmt dec 20 1 10g 1
write noise_track.raw

* hold, noise on vout
noise v(vouth) vcmh dec 20 1 10g 1
write noise_hold.raw
.endc
.end
