Amplifier loop gain in the hold network, for the model
.option num_threads=1
.include cells/bsw.spice

* ron, the reference switch at 1.65 V, is set by the model bench ahead of this deck
.param vref=1.65

Vdd vdd 0 {vdd}
Ibh 0 ibh 10u
Xbh ibh vbnh vdd 0 bias

* hold, S_az off, top from vref through 100 Ohm and the reference switch
* The 1 TOhm resistor only gives vx its DC level. It is far above the impedance of Cf at 1 Hz.
Vcmh cmh 0 {vdd/2}
Rcmh cmh vcmh 1k
Vtoph srch 0 {vref}
Rtoph srch toph {100+ron}
Xatth toph vxh vouth 0 vdd 0 vdd 0 atten
Xamph vcmh vxh aoh vbnh vdd 0 amp
Cwth toph 0 20f
Cwxh vxh 0 20f
Cwoh vouth 0 20f
Vih vouth aoh dc 0 ac 1
Iih 0 vouth dc 0 ac 0
CLh vouth 0 2p
Rdch vxh vouth 1e12

.control
* voltage injection, then current injection (Tian)
ac dec 40 1 1g
let vh1 = v(vouth)
let ih1 = i(vih)
alter @vih[acmag] = 0
alter @iih[acmag] = 1
ac dec 40 1 1g
let th = -1/(1 - 1/(2*(ac1.ih1*v(vouth) - ac1.vh1*i(vih)) + ac1.vh1 + i(vih)))
let th_db = db(th)
let ugf_h = -1
let t0_db = -1
meas ac ugf_h when th_db=0 fall=1
meas ac t0_db find th_db at=1
if ugf_h < 0 or t0_db < 0
  echo "model_loop: no unity-gain crossing or no low-frequency gain"
  quit 1
end
echo "loop_t0_db = $&t0_db"
echo "loop_ugf_hz = $&ugf_h"
.endc
.end
