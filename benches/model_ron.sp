Input switch on-resistance at seven input levels, for the model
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
foreach level 0 0.55 1.1 1.65 2.2 2.75 3.3
  alter vin dc = $level
  save in out
  tran 0.2n 900n
  let drop = v(in) - v(out)
  let drop_idle = -1
  let drop_load = -1
  meas tran drop_idle avg drop from=440n to=490n
  meas tran drop_load avg drop from=840n to=890n
  if drop_idle = -1 or drop_load = -1
    echo "model_ron: no drop at $level V"
    quit 1
  end
  echo "drop at $level V: $&drop_idle $&drop_load"
  destroy all
end
.endc
.end
