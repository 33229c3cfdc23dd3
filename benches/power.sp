* DITAN active power, whole circuit awake, both supplies
vsrc src 0 dc 0
rsrc src ext 50
.include benches/include/pin.spice
.include benches/include/whole.spice

* RESET AND WAKE
vrst rst_drive 0 pwl(0 0 60n 0 61n {vccd})
rrst rst_drive rst_n 1k
ven en_drive 0 pwl(0 0 100n 0 101n {vccd})
ren en_drive en 1k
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
.end
