* Bootstrapped switch: drawn core, timing logic and the well junctions
.subckt bsw in out en ck vdd vss

Xctl en ck pre pre_b hold_b hold_g hold_w kick_b vdd vss bsw_ctl
Xcore in out pw pre pre_b hold_b hold_g hold_w kick_b vdd vss bsw_core

* well junctions
* Magic extracts the p-well and deep n-well as nets without their diodes, so the kit's diodes sit here at
* the drawn areas (um^2 and um). The deep n-well is tied to in.
XDPW pw in bsw_pw2dn area=624.02 perim=102.38
XDDN vss in sky130_fd_pr__model__parasitic__diode_ps2dn area=733.72 perim=110.62

* wiring between logic and core, estimates
Cw_pre pre vss 5f
Cw_hold_b hold_b vss 5f
Cw_hold_g hold_g vss 5f
Cw_hold_w hold_w vss 5f
Cw_kick_b kick_b vss 5f
.ends

* p-well to deep n-well junction
* The kit's pw2dn card as the sign-off's models write it, with rs = 0 as in the kit's own pw2dn_noresistor
* variant. With rs = 900e-12 scaled by the area, ngspice stalls as soon as the p-well ties reach zero bias in
* track (bsw_ron at tt, 11 ns after enable, with this cell and with the first cut alike).
.subckt bsw_pw2dn a c mult=1
+ area=1 perim=1
Dpw2dn a c bsw_pw2dn_junction area = {area} pj = {perim}
.model bsw_pw2dn_junction d
+ level = 3
*PARAMETERS TO MAKE MODEL INTO CADFLOW
+ tlevc = 1
+ area = 1e12
*JUNCTION CAPACITANCE PARAMETERS
+ cj = {sw_pw_dnw_cj*1e-12}
+ mj = 0.33982
+ pb = 0.58758
+ cjsw = {3.743e-010*1e-6*sw_func_pw_dnw_cj}
+ mjsw = 0.23357
+ php = 0.5348
+ cta = 0.0016157
+ ctp = 0.0008
+ tpb = 0.0025003
+ tphp = 0.001675
*DIODE IV PARAMETERS
+ js = 1.4693e-017
+ jsw = 7.41e-018
+ n = 1.0791
+ rs = 0
+ ik = {2.08e-009/1e-12}
+ ikr = {0/1e-12}
+ bv = {16.38/(1+0.3*(sw_func_pw_dnw_cj-1))}
+ ibv = 0.00106
+ trs = 0
+ eg = 1.17
+ xti = 3.0
+ tref = 30
*DEFAULT PARAMETERS
+ tcv = 0
+ gap1 = 0.000473
+ gap2 = 1110
+ ttt1 = 0
+ ttt2 = 0
+ tm1 = 0
+ tm2 = 0
+ lm = 0
+ lp = 0
+ wm = 0
+ wp = 0
+ xm = 0
+ xoi = 10000
+ xom = 10000
+ xp = 0
+ xw = 0
.ends bsw_pw2dn
