Bootstrapped switch on-resistance, clocked at 1 MHz with its own precharge
.option num_threads=1 reltol=1e-4
.include cells/bsw.spice

* Track is the second half of each period, and one phase drives en and ck, as p1 does for the input switch in
* the macro. The run starts from the operating point in hold, so only the switch's own precharge charges the
* boost capacitor. From the seventh hold to the eighth it moves by less than 2 mV at every corner
* (boost_change_mv).
Vdd vdd 0 {vdd}
Ven en_src 0 PULSE(0 {vdd} 0.5u 1n 1n 499n 1u)

* The input moves from 0 V to the level in the eighth hold. At a steady high input every hold entry adds
* charge to the boost capacitor, and at 3.47 V it passed vdd after a few periods, so the first track after
* low inputs is the one with the least drive.
Vin vin_src 0 PWL(0 0 7.2u 0 7.21u 0)

* switch under test, with 20 uA drawn from out inside the eighth track only, so out stays in range in hold
Ren en_src en 100
Rin vin_src in 1k
Xsw in out en en vdd 0 bsw
Cout out 0 1p
Itest out 0 PWL(0 0 7.75u 0 7.76u 20u 7.95u 20u 7.96u 0)

* the same switch without the test current
* Its drop at the same instant is the idle drop, so what is left of the first track's settling cancels.
Ren_idle en_src en_idle 100
Rin_idle vin_src in_idle 1k
Xidle in_idle out_idle en_idle en_idle vdd 0 bsw
Cout_idle out_idle 0 1p

.control
set labels = ( "0" "0p55" "1p1" "1p65" "2p2" "2p75" "3p3" "3p47" )
set position = 1
set drive_min = 10
set boost_min = 10
set boost_change = 0

foreach level 0 0.55 1.1 1.65 2.2 2.75 3.3 3.47
  alter @vin[pwl] = [ 0 0 7.2e-6 0 7.21e-6 $level ]
  save in out in_idle out_idle xsw.xcore.g xsw.bt xsw.xcore.bb
  tran 1n 7.98u 0 5n

  * A window past the end of the data averages to 0 V rather than failing, so a run that stops early must
  * fail here.
  let stop = time[length(time) - 1]
  if stop < 7.97e-6
    echo "bsw_ron: the run at $level V stopped at $&stop s"
    quit 1
  end

  * drops of both switches over one window of the eighth track
  let drop = v(in) - v(out)
  let drop_unloaded = v(in_idle) - v(out_idle)
  let drive = v(xsw.xcore.g) - v(in)
  let boost = v(xsw.bt) - v(xsw.xcore.bb)
  let drop_idle = -1
  let drop_load = -1
  let drive_load = -1
  let boost_before = -1
  let boost_last = -1
  meas tran drop_idle avg drop_unloaded from=7.89u to=7.94u
  meas tran drop_load avg drop from=7.89u to=7.94u
  meas tran drive_load avg drive from=7.89u to=7.94u
  meas tran boost_before find boost at=6.499u
  meas tran boost_last find boost at=7.499u
  if drop_idle = -1 or drop_load = -1 or drive_load = -1 or boost_before = -1 or boost_last = -1
    echo "bsw_ron: a measure found no point at $level V"
    quit 1
  end

  let ron = (drop_load - drop_idle) / 20e-6
  if ron <= 0
    echo "bsw_ron: no positive on-resistance at $level V"
    quit 1
  end
  set ron_$labels[$position] = "$&ron"
  set drive_$labels[$position] = "$&drive_load"
  let worst = min($drive_min, drive_load)
  set drive_min = "$&worst"
  let worst = min($boost_min, boost_last)
  set boost_min = "$&worst"
  let worst = max($boost_change, abs(boost_last - boost_before))
  set boost_change = "$&worst"
  let next = $position + 1
  set position = "$&next"
end

* the row takes the worst of 0, 1.65, 3.3 and 3.47 V
let ron_max = max(max($ron_0, $ron_1p65), max($ron_3p3, $ron_3p47))
let boost_change_mv = 1e3 * $boost_change

echo "ron_0 = $ron_0"
echo "ron_0p55 = $ron_0p55"
echo "ron_1p1 = $ron_1p1"
echo "ron_1p65 = $ron_1p65"
echo "ron_2p2 = $ron_2p2"
echo "ron_2p75 = $ron_2p75"
echo "ron_3p3 = $ron_3p3"
echo "ron_3p47 = $ron_3p47"
echo "ron_max = $&ron_max"
echo "drive_3p47 = $drive_3p47"
echo "drive_min = $drive_min"
echo "boost_v = $boost_min"
echo "boost_change_mv = $&boost_change_mv"
.endc
.end
