.csparam vdd_level={vdd}
.csparam vccd_level={vccd}
.control
set num_threads=1
save vdd#branch vccd#branch ready en rf_in
* Steps of at most 1 ns between the clock edges, which the charge tolerance bounds.
tran 0.2n 1300n 0 1n
let vhalf = vccd_level / 2

* A failed meas keeps the value it had, so each starts from a value that no real run gives.
let t_ready = -1
let i_vdd = 1
let i_vccd = 1
let x_level = -1
meas tran t_ready when v(ready)=$&vhalf rise=1
meas tran i_vdd avg vdd#branch from=1100n to=1300n
meas tran i_vccd avg vccd#branch from=1100n to=1300n
meas tran x_level avg v(rf_in) from=1100n to=1300n
let active_mw = -(i_vdd * vdd_level + i_vccd * vccd_level) * 1e3

* A front end that never woke draws almost nothing and would pass, so X must sit inside the middle half of the supply.
let x_share = x_level / vdd_level
let failed = 0
if t_ready lt 0
  echo "power: ready never rose"
  let failed = 1
end
if t_ready gt 1100e-9
  echo "power: ready did not rise before the averaging window"
  let failed = 1
end
if i_vdd gt 0
  echo "power: no mean vdd current"
  let failed = 1
end
if i_vccd gt 0
  echo "power: no mean vccd current"
  let failed = 1
end
if x_share lt 0.25
  echo "power: X sits at $&x_level V, so the front end is not awake"
  let failed = 1
end
if x_share gt 0.75
  echo "power: X sits at $&x_level V, so the front end is not awake"
  let failed = 1
end
if failed eq 0
  echo "active_mw = $&active_mw"
end
rusage time
.endc
