Amplifier gain over the output swing and loop gain in the hold network, for the model
.option num_threads=1
.include cells/bsw.spice

* ron, the reference switch at 1.65 V, is set by the model bench ahead of this deck
.param vref=1.65

Vdd vdd 0 {vdd}
Ibh 0 ibh 10u
Xbh ibh vbnh vdd 0 bias

* gain over the swing
* A unity servo on the inverting input holds the output at vdd/2 and 0.55 V either side, about where the
* five levels put it in hold. The low-frequency loop gain of the AC run below is not used for this: at 105 C
* the leakage of vx moves its operating point far from the held one.
Ibs 0 ibs 10u
Xbs ibs vbns vdd 0 bias
Vcms cms 0 {vdd/2}
Vts ts cms 0
Es vxs cms vouts ts 1
Xamps cms vxs vouts vbns vdd 0 amp

* hold, S_az off, top from vref through 100 Ohm and the reference switch
* The 1 GOhm resistor only gives vx its DC level, well below the crossing. With 1 TOhm the leakage of vx put
* vout 0.5 V away from vx at ff_hot.
Vcmh cmh 0 {vdd/2}
Rcmh cmh vcmh 1k
Vtoph srch 0 {vref}
Rtoph srch toph {100+ron}
Xatth toph vxh vouth vcmh 0 vdd 0 0 pwh vdd 0 atten
Xatth_well pwh vdd atten_well
Xamph vcmh vxh aoh vbnh vdd 0 amp
Cwth toph 0 20f
Cwxh vxh 0 20f
Cwoh vouth 0 20f
Vih vouth aoh dc 0 ac 1
Iih 0 vouth dc 0 ac 0
CLh vouth 0 2p
Rdch vxh vouth 1e9

.control
dc vts -0.55 0.55 0.55
let a0 = (v(vouts)[2] - v(vouts)[0]) / (v(vxs)[0] - v(vxs)[2])
echo "amp_a0 = $&a0"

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
meas ac ugf_h when th_db=0 fall=1
if ugf_h < 0
  echo "model_loop: no unity-gain crossing"
  quit 1
end
echo "loop_ugf_hz = $&ugf_h"
.endc
.end
