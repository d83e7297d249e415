Bootstrapped switch on-resistance in track
.option num_threads=1 reltol=1e-4
.include cells/bsw.spice

* switch in track from 200 ns, 20 uA drawn from out from 500 ns
Vdd vdd 0 {vdd}
Vin vin_src 0 0
Rin vin_src in 1k
Ven en_src 0 PWL(0 0 200n 0 201n {vdd})
Ren en_src en 100
Cout out 0 1p
Itest out 0 PWL(0 0 500n 0 510n 20u)
Xsw in out en en vdd 0 bsw

.ic v(xsw.bt)={vdd} v(xsw.xcore.pg)={vdd} v(xsw.xcore.dbl)={2*vdd} v(xsw.xcore.dblx)={vdd}

.control
set ron_max = 0
foreach level 0 1.65 3.3 3.47
  alter vin dc = $level
  save in out xsw.xcore.g
  tran 0.2n 900n

  * drop across the switch with and without the test current
  let drop = v(in) - v(out)
  let boost = v(xsw.xcore.g) - v(in)
  meas tran drop_idle avg drop from=440n to=490n
  meas tran drop_load avg drop from=840n to=890n
  meas tran drive avg boost from=840n to=890n
  let ron = (drop_load - drop_idle) / 20e-6
  echo "case $level V: ron $&ron ohm, drive $&drive V"
  if ron > $ron_max
    set ron_max = $&ron
  end
  if $level = 0
    set ron_0 = $&ron
  end
  if $level = 1.65
    set ron_1p65 = $&ron
  end
  if $level = 3.3
    set ron_3p3 = $&ron
  end
  if $level = 3.47
    set ron_3p47 = $&ron
    set drive_3p47 = $&drive
  end
end

echo "ron_0 = $ron_0"
echo "ron_1p65 = $ron_1p65"
echo "ron_3p3 = $ron_3p3"
echo "ron_3p47 = $ron_3p47"
echo "ron_max = $ron_max"
echo "drive_3p47 = $drive_3p47"
.endc
.end
