Drawn switch core on-resistance at 3.47 V in
.option num_threads=1 reltol=1e-4
.include cells/bsw_ctl.spice
.include cells/bsw.spice

* switch in track from 200 ns, 20 uA drawn from out from 500 ns
Vdd vdd 0 {vdd}
Vin vin_src 0 3.47
Rin vin_src in 1k
Ven en_src 0 PWL(0 0 200n 0 201n {vdd})
Ren en_src en 100
Cout out 0 1p
Itest out 0 PWL(0 0 500n 0 510n 20u)
Xsw in out en en vdd 0 bsw

.ic v(xsw.bt)={vdd} v(xsw.xcore.pg)={vdd} v(xsw.xcore.dbl)={2*vdd} v(xsw.xcore.dblx)={vdd}

.control
save in out xsw.xcore.g
tran 0.2n 900n

* drop across the switch without and with the test current
let drop = v(in) - v(out)
let boost = v(xsw.xcore.g) - v(in)
meas tran drop_idle avg drop from=440n to=490n
meas tran drop_load avg drop from=840n to=890n
meas tran drive avg boost from=840n to=890n
let ron = (drop_load - drop_idle) / 20e-6
echo "ron_3p47 = $&ron"
echo "drive_3p47 = $&drive"
.endc
.end
