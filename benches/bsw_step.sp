Bootstrapped switch step response, drive error and junction bias of every device
.option num_threads=1 reltol=1e-4
.include cells/bsw.spice

* input switch and reference switch on one top node, as in the macro
Vdd vdd 0 {vdd}
Vin vin_src 0 0
Rin vin_src in_pin 1k
* the macro's input filter, as track_hold places it before the input switch
XRin in_pin in 0 sky130_fd_pr__res_high_po w=1 l=6
XCin in 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Vref ref_src 0 1.65
Rref ref_src ref 100
Ven en_src 0 PULSE(0 {vdd} 200n 1n 1n 499n 1u)
Ren en_src en 100
Venr enr_src 0 PULSE(0 {vdd} 703n 1n 1n 493n 1u)
Renr enr_src en_ref 100
Cs top 0 1p
Xin in top en en vdd 0 bsw
Xref ref top en_ref en_ref vdd 0 bsw

* both switches start precharged in hold
.ic v(xin.bt)={vdd} v(xin.xcore.pg)={vdd} v(xin.xcore.dbl)={2*vdd} v(xin.xcore.dblx)={vdd}
.ic v(xref.bt)={vdd} v(xref.xcore.pg)={vdd} v(xref.xcore.dbl)={2*vdd} v(xref.xcore.dblx)={vdd}

.control
set drive_err = 0
set plate = 10
set iin = 0
set gate_peak = 0
foreach level 0 0.3 0.6 1.0 1.65 2.5 3.47
  alter vin dc = $level
  * every node, for the junctions of every device in measure.stress
  save all
  tran 1n 1.75u

  * drive 20 ns after the second track starts, against its end
  meas tran g_early find v(xin.xcore.g) at=1.2205u
  meas tran in_early find v(in) at=1.2205u
  meas tran g_final find v(xin.xcore.g) at=1.6995u
  meas tran in_final find v(in) at=1.6995u
  let final = g_final - in_final
  let err = 100 * abs(g_early - in_early - final) / final
  echo "case $level V: drive $&final V, error $&err %"
  if err > $drive_err
    set drive_err = $&err
  end

  write step{$level}.raw

  let low = min(vecmin(v(xin.xcore.bb)), vecmin(v(xref.xcore.bb)))
  if low < $plate
    set plate = $&low
  end

  let peak = max(vecmax(v(xin.xcore.g)), vecmax(v(xref.xcore.g)))
  if peak > $gate_peak
    set gate_peak = $&peak
  end

  * input current late in hold, with the reference switch on
  meas tran i_hold avg vin#branch from=1.0u to=1.19u
  let iin_now = 1e6 * abs(i_hold)
  if iin_now > $iin
    set iin = $&iin_now
  end
end

echo "drive_err_pct = $drive_err"
echo "plate_min_v = $plate"
echo "iin_rail_ua = $iin"
echo "gate_peak_v = $gate_peak"
.endc
.end
