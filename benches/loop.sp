Amplifier loop gain in track and hold
.option num_threads=1
.include cells/bsw.spice

.param vin=1.65 vref=1.65

* The bootstrapped switch has no DC path through its boosted nodes, so top is fed through
* the source resistance plus the on-resistance of the switch, which is measured on its own
* instance below and set in .control before the ac runs.
.param ron=0

* supply and bias
Vdd vdd 0 {vdd}
Ibt 0 ibt 10u
Ibh 0 ibh 10u
Xbt ibt vbnt vdd 0 bias
Xbh ibh vbnh vdd 0 bias

* track, S_az on
Vcmt cmt 0 {vdd/2}
Rcmt cmt vcmt 1k
Vtopt srct 0 {vin}
XRft srct filtt 0 sky130_fd_pr__res_high_po w=1 l=6
XCft filtt 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Rtopt filtt topt {1k+ron}
Xattt topt vxt voutt vcmt vdd 0 vdd 0 pwt vdd 0 atten
Xattt_well pwt vdd atten_well
Xampt vcmt vxt aot vbnt vdd 0 amp
Vit voutt aot dc 0 ac 1
Iit 0 voutt dc 0 ac 0
CLt voutt 0 2p

* hold, S_az off
* The 1 GOhm resistor only gives vx its DC level, far below the crossing. With 1 TOhm the leakage of the well
* ties into vx, which no longer reaches vout through S_az, railed vout at ff_hot.
Vcmh cmh 0 {vdd/2}
Rcmh cmh vcmh 1k
Vtoph srch 0 {vref}
Rtoph srch toph {100+ron}
Xatth toph vxh vouth vcmh 0 vdd 0 0 pwh vdd 0 atten
Xatth_well pwh vdd atten_well
Xamph vcmh vxh aoh vbnh vdd 0 amp
Vih vouth aoh dc 0 ac 1
Iih 0 vouth dc 0 ac 0
CLh vouth 0 2p
Rdch vxh vouth 1e9

* input switch at 1.65 V behind the input filter, clocked as in the macro, 20 uA drawn from out late in
* the sixth track
* Only its ports are used, because its inner nodes change with the cell.
Vswi swsrc 0 {vin}
Rswi swsrc swi 1k
XRswf swi swf 0 sky130_fd_pr__res_high_po w=1 l=6
XCswf swf 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Vswen swen 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
Xsw swf swo swen swen vdd 0 bsw
Vswa swo swl 0
Cswl swl 0 1p
Iswl swl 0 pwl(0 0 5.8u 0 5.81u 20u)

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
  echo "loop: no on-resistance from the switch run"
  quit 1
end
let ron = (drop_load - drop_idle)/(i_load - i_idle)
if ron <= 0
  echo "loop: no on-resistance from the switch run"
  quit 1
end
set ron_ohm = $&ron
echo "ron_ohm = $ron_ohm"
delete all
alterparam ron = $ron_ohm
reset
let feed_error = abs(@rtopt[resistance] - 1000 - $ron_ohm) + abs(@rtoph[resistance] - 100 - $ron_ohm)
if feed_error > 1e-3
  echo "loop: the feed resistors do not carry the measured on-resistance"
  quit 1
end

* voltage injection, then current injection (Tian)
ac dec 40 1 1g
let vt1 = v(voutt)
let it1 = i(vit)
let vh1 = v(vouth)
let ih1 = i(vih)
alter @vit[acmag] = 0
alter @vih[acmag] = 0
alter @iit[acmag] = 1
alter @iih[acmag] = 1
ac dec 40 1 1g
let tt = -1/(1 - 1/(2*(ac1.it1*v(voutt) - ac1.vt1*i(vit)) + ac1.vt1 + i(vit)))
let th = -1/(1 - 1/(2*(ac1.ih1*v(vouth) - ac1.vh1*i(vih)) + ac1.vh1 + i(vih)))
let tt_db = db(tt)
let th_db = db(th)
let tt_ph = 180/pi*cph(tt)
let th_ph = 180/pi*cph(th)

* crossings, preset so a missed one is caught
let ugf_t = -1
let ugf_h = -1
let a0 = -1
meas ac ugf_t when tt_db=0 fall=1
meas ac ugf_h when th_db=0 fall=1
meas ac a0 find tt_db at=1
if ugf_t < 0 or ugf_h < 0 or a0 < 0
  echo "loop: unity-gain crossing not found"
  quit 1
end
meas ac ph_t find tt_ph at=ugf_t
meas ac ph_h find th_ph at=ugf_h
let pm_t = 180 + ph_t
let pm_h = 180 + ph_h
let ugf_tm = ugf_t/1e6
let ugf_hm = ugf_h/1e6
echo "pm_track_deg = $&pm_t"
echo "pm_hold_deg = $&pm_h"
echo "ugf_track_mhz = $&ugf_tm"
echo "ugf_hold_mhz = $&ugf_hm"
echo "a0_db = $&a0"
.endc
.end
