.csparam vdd_level={vdd}
.csparam vccd_level={vccd}
.control
set num_threads=1
save vdd#branch vccd#branch ready en
tran 0.2n 1200n
let vhalf = vccd_level / 2
meas tran t_ready when v(ready)=$&vhalf rise=1
meas tran i_vdd avg vdd#branch from=1000n to=1200n
meas tran i_vccd avg vccd#branch from=1000n to=1200n
let active_mw = -(i_vdd * vdd_level + i_vccd * vccd_level) * 1e3
let ready_ok = t_ready lt 1000e-9
if ready_ok
  echo "active_mw = $&active_mw"
else
  echo "power: ready did not rise before the averaging window"
end
rusage time
.endc
