Autozero switch on-resistance from 0.5 to 1.3 V
.option num_threads=1
Xatten top vx vout vcm p1e p1e_b p1e 0 pw_az vdd 0 atten
Xatten_well pw_az vdd atten_well
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Vp1e p1e 0 {vdd}
Vp1e_b p1e_b 0 0
Vtop top 0 0
Vx vx 0 0.5
Vout vout 0 0.49

* 10 mV across the switch at each node voltage
.control
let worst = 0
let count = 0
foreach level 0.5 0.7 0.81 0.9 1.1 1.3
  alter vx dc = $level
  alter vout dc = $level - 0.01
  op
  let ron = 0.01 / abs(i(vout))
  echo "az_ron at $level V: $&ron Ohm"
  if ron > worst
    let worst = ron
  end
  let count = count + 1
end
if count < 6
  quit 1
end
echo "az_ron_max = $&worst"
.endc
.end
