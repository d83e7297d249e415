Noise method checks on passive networks with known answers
.option num_threads=1

* kT/C of 1 pF through 1.5 kOhm
Vs in 0 dc 0 ac 1
R1 in out 1.5k
C1 out 0 1p

* Frozen charge as the noise bench forms it, on an RC network in equilibrium. Every node has
* capacitance to the others, so the charge on vx has a variance of kT times the sum of the
* capacitors at vx, whatever the resistors are. Node names, the sense source and Bqt are
* those of the noise bench, and Cpm stands in for the amplifier input. The values make a
* wrong sign on any node, or a sense charge off by 2, move the result by 15 % or more.
.param cs=1p cf=1p cpa=0

.subckt chargenet top vx vout vss
Cs vx top 1p
Cf vx vout 1p
Cpa vx vss 0.5p
.ends

* track network
Vtopt srct 0 dc 0 ac 1
Rtopt srct topt 1.5k
Xattt topt vxt voutt 0 chargenet
Raz vxt voutt 1k
Vsmt vxt vxmt 0
Cpm vxmt 0 0.5p
CLt voutt 0 2p
RLt voutt 0 10k

* frozen charge, referred to the output
Fqt 0 qgt Vsmt 1
Cqt qgt 0 {cf}
Gqt qgt 0 qgt 0 1e-15
Bqt qt 0 v = ((cs + cpa + cf)*v(vxt) - cs*v(topt) - cf*v(voutt))/cf + v(qgt)

* copy for the vx capacitances, each port driven in turn
Vtc topc 0 dc 0 ac 0
Vxc vxc 0 dc 0 ac 0
Voc voutc 0 dc 0 ac 0
Xattc topc vxc voutc 0 chargenet

* run temperature in kelvin
Btk tk 0 v = temper + 273.15

* measure/noise.py reads these files with the same code as the noise bench.
.control
op
let temp_k = v(tk)
let cap = @c1[capacitance]
write rc_op.raw temp_k cap
noise v(out) vs dec 20 1 100g 1
write noise_rc.raw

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

alterparam cs = $cs_f
alterparam cf = $cf_f
alterparam cpa = $cpa_f
reset

* element values for the expected answer, measured ones for the check of the copy
op
let temp_k = v(tk)
let cs_element = @c.xattt.cs[capacitance]
let cf_element = @c.xattt.cf[capacitance]
let cpa_element = @c.xattt.cpa[capacitance]
let cpm_element = @cpm[capacitance]
let cs = $cs_f
let cf = $cf_f
let cpa = $cpa_f
let cint = @cqt[capacitance]
write charge_op.raw temp_k cs_element cf_element cpa_element cpm_element cs cf cpa cint
noise v(qt) vtopt dec 20 1 100g 1
write noise_charge.raw
.endc
.end
