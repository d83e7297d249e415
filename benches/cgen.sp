Clock generator cgen: phase gaps, p1e skew, enable overlap and supply current
.option num_threads=1

Xcgen clk sel_in sel_gnd sel_ref en_in en_gnd en_ref p1e p1e_b p1_out p2_out vdd 0 cgen

* The bench starts after the power-up hold-off. Ready is floating at the operating point otherwise.
.ic v(xcgen.ready)={vdd}

* supply and clock
Vdd vdd 0 {vdd}
Vclk clk_source 0 PULSE(0 {vdd} 0.5u 1n 1n 499n 1u)
Rclk clk_source clk 50

* selects, each changed in the middle of a track phase
* Samples run input, ground, reference, input. Each select must wait for the next hold to pass the latches.
Vsel_in sel_in_source 0 PWL(0 {vdd} 0.75u {vdd} 0.751u 0 2.75u 0 2.751u {vdd})
Vsel_gnd sel_gnd_source 0 PWL(0 0 0.75u 0 0.751u {vdd} 1.75u {vdd} 1.751u 0)
Vsel_ref sel_ref_source 0 PWL(0 0 1.75u 0 1.751u {vdd} 2.75u {vdd} 2.751u 0)
Rsel_in sel_in_source sel_in 1k
Rsel_gnd sel_gnd_source sel_gnd 1k
Rsel_ref sel_ref_source sel_ref 1k

* loads, switch input inverter and wire on each enable, S_az gates with wiring, precharge gates on p1 and p2,
* and on p1 also the p1_b inverter of atten
Cp1_out p1_out 0 50f
Cp2_out p2_out 0 25f
Cen_in en_in 0 40f
Cen_gnd en_gnd 0 40f
Cen_ref en_ref 0 40f
Cp1e p1e 0 180f
Cp1e_b p1e_b 0 280f

* p1 as seen on the enables, and an overlap detector that rises from 1 to 2 while any two enables are above vdd/2
* The offset of 1 keeps a clean window from integrating to exactly 0, which would look like a missed window.
Bp1 p1 0 V = max(v(en_in), v(en_gnd))
Boverlap overlap 0 V = 1 + u(v(en_in)-{vdd/2})*u(v(en_gnd)-{vdd/2}) + u(v(en_in)-{vdd/2})*u(v(en_ref)-{vdd/2}) + u(v(en_gnd)-{vdd/2})*u(v(en_ref)-{vdd/2})

.save v(vdd) v(clk) v(p1) v(en_in) v(en_gnd) v(en_ref) v(p1e) v(p1e_b) v(overlap) i(Vdd)

* Tighter truncation control, because the default steps over the gate edges and misplaces crossings by hundreds of ps.
.option reltol=1e-4 trtol=1
.tran 10p 4.6u 0 1n

.control
run
let half = v(vdd)[0]/2
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]
let missing = 0

* A crossing counts only if it lies within 50 ns of its clock edge, to avoid picking up a later edge.

* track to hold, samples input, ground, input
let gap_p1e_p1 = 1e3
let gap_p1_p2 = 1e3
foreach edge 1u 2u 4u
  let edge_time = $edge
  let t_p1e = -1
  let t_p1 = -1
  let t_p2 = -1
  meas tran t_p1e when v(p1e)=$&half fall=1 td=$edge
  meas tran t_p1 when v(p1)=$&half fall=1 td=$edge
  meas tran t_p2 when v(en_ref)=$&half rise=1 td=$edge
  if (t_p1e lt edge_time) or (t_p1 lt edge_time) or (t_p2 lt edge_time) or (t_p2 gt edge_time + 50n)
    let missing = missing + 1
  else
    let gap_p1e_p1 = min(gap_p1e_p1, t_p1 - t_p1e)
    let gap_p1_p2 = min(gap_p1_p2, t_p2 - t_p1)
  end
end

* hold to track, the last one after a reference sample
* The ADC samples vout at the rising clk, and vout holds until p2 falls or p1e rises, whichever is first.
let gap_p2_p1 = 1e3
let hold_after_clk = 1e3
foreach edge 0.5u 1.5u 3.5u
  let edge_time = $edge
  let t_p2 = -1
  let t_p1 = -1
  let t_clk = -1
  let t_p1e = -1
  meas tran t_p2 when v(en_ref)=$&half fall=1 td=$edge
  meas tran t_p1 when v(p1)=$&half rise=1 td=$edge
  meas tran t_clk when v(clk)=$&half rise=1 td=$edge
  meas tran t_p1e when v(p1e)=$&half rise=1 td=$edge
  if (t_p2 lt edge_time) or (t_p1 lt edge_time) or (t_p1 gt edge_time + 50n) or (t_clk lt edge_time) or (t_p1e lt edge_time) or (t_p1e gt edge_time + 50n)
    let missing = missing + 1
  else
    let gap_p2_p1 = min(gap_p2_p1, t_p1 - t_p2)
    let hold_after_clk = min(hold_after_clk, min(t_p2, t_p1e) - t_clk)
  end
end

* p1e against p1e_b at every track end
let skew = 0
foreach edge 1u 2u 3u 4u
  let edge_time = $edge
  let t_fall = -1
  let t_rise = -1
  meas tran t_fall when v(p1e)=$&half fall=1 td=$edge
  meas tran t_rise when v(p1e_b)=$&half rise=1 td=$edge
  if (t_fall lt edge_time) or (t_rise lt edge_time) or (t_fall gt edge_time + 50n)
    let missing = missing + 1
  else
    let skew = max(skew, abs(t_fall - t_rise))
  end
end

* 10 to 90 % edges at a track end and a track start
let edge_max = 0
foreach node p1e p1e_b en_in en_ref
  foreach edge 1u 3.5u
    let edge_time = $edge
    let t_first = -1
    let t_second = -1
    meas tran t_first when v($node)=$&low cross=1 td=$edge
    meas tran t_second when v($node)=$&high cross=1 td=$edge
    if (t_first lt edge_time) or (t_second lt edge_time) or (t_first gt edge_time + 50n) or (t_second gt edge_time + 50n)
      let missing = missing + 1
    else
      let edge_max = max(edge_max, abs(t_second - t_first))
    end
  end
end

* overlap in every half period of the input and ground samples
* The detector is integrated over each window, which bounds the longest single overlap in it.
let overlap_max = 0
foreach window 0.4u 0.9u 1.4u 1.9u 3.4u 3.9u
  let total = -1
  let stop = $window + 0.5u
  meas tran total integ v(overlap) from=$window to=$&stop
  if total lt 0.5u
    let missing = missing + 1
  else
    let overlap_max = max(overlap_max, total - 0.5u)
  end
end

* enables before and after the select change in each track, expected input, ground, reference, input
let wrong_enables = 0
compose expected_in values 1 0 0 1
compose expected_gnd values 0 1 0 0
compose expected_ref values 0 0 1 0
let sample = 0
foreach track 0.5u 1.5u 2.5u 3.5u
  foreach offset 0.2u 0.49u
    let probe = $track + $offset
    let level_in = -10
    let level_gnd = -10
    let level_ref = -10
    meas tran level_in find v(en_in) at=$&probe
    meas tran level_gnd find v(en_gnd) at=$&probe
    meas tran level_ref find v(en_ref) at=$&probe
    if (level_in lt -1) or (level_gnd lt -1) or (level_ref lt -1)
      let missing = missing + 1
    end
    if ((level_in gt half) ne expected_in[sample]) or ((level_gnd gt half) ne expected_gnd[sample]) or ((level_ref gt half) ne expected_ref[sample])
      let wrong_enables = wrong_enables + 1
    end
  end
  let sample = sample + 1
end

* en_ref must stay high from the hold before the reference sample to the hold after it
let ref_min = -1
meas tran ref_min min v(en_ref) from=2.4u to=3.45u

* four whole periods
let idd = 0
meas tran idd avg i(Vdd) from=0.5u to=4.5u

let gap_p1e_p1_ns = gap_p1e_p1*1e9
let gap_p1_p2_ns = gap_p1_p2*1e9
let gap_p2_p1_ns = gap_p2_p1*1e9
let hold_after_clk_ns = hold_after_clk*1e9
let skew_p1e_ps = skew*1e12
let edge_max_ns = edge_max*1e9
let overlap_ns = overlap_max*1e9
let idd_ua = -idd*1e6
echo "gap_p1e_p1_ns = $&gap_p1e_p1_ns"
echo "gap_p1_p2_ns = $&gap_p1_p2_ns"
echo "gap_p2_p1_ns = $&gap_p2_p1_ns"
echo "hold_after_clk_ns = $&hold_after_clk_ns"
echo "skew_p1e_ps = $&skew_p1e_ps"
echo "edge_max_ns = $&edge_max_ns"
echo "overlap_ns = $&overlap_ns"
echo "ref_min_v = $&ref_min"
echo "idd_ua = $&idd_ua"
echo "wrong_enables = $&wrong_enables"
echo "missing_points = $&missing"
.endc
.end
