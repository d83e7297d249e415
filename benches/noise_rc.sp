Noise integration check on an RC with a known answer
.option num_threads=1

* kT/C of 1 pF through 1.5 kOhm
Vs in 0 dc 0 ac 1
R1 in out 1.5k
C1 out 0 1p

* run temperature in kelvin
Btk tk 0 v = temper + 273.15

* measure/noise.py reads these files with the same code as the noise bench.
.control
op
let temp_k = v(tk)
let cap = @c1[capacitance]
write rc_op.raw temp_k cap
noise v(out) vs dec 20 1 10g 1
write noise_rc.raw
.endc
.end
