* DITAN wake-up, whole circuit on transistors with a 500 MHz tone
* Two runs: the 1 nF starts at 0 V and then at vdd. The first run also sleeps and wakes a second time, and
* the second run drops en for 5 ns once awake and wakes again.
* The tone is on only from just before ready to the end of each settled window, starting on a zero crossing,
* so the rest of the wake runs with long steps. At -40 dBm the circuit is linear and the tone does not move the wake.
.param x_case=0
.param gap_start=1700n gap_end=2100n
.param tone=6.32m
bsrc src 0 v = {tone} * sin(2 * pi * 500e6 * time) * (u(time - 860e-9) - u(time - 1700e-9) + u(time - 2840e-9))
rsrc src ext 50
.include benches/include/pin.spice
.include benches/include/whole.spice
.ic v(rf_in)={x_case*vdd}

* RESET, WAKE, GAP, WAKE
vrst rst_drive 0 pwl(0 0 60n 0 61n {vccd})
rrst rst_drive rst_n 1k
ven en_drive 0 pwl(0 0 100n 0 101n {vccd} {gap_start} {vccd} {gap_start + 1n} 0 {gap_end} 0 {gap_end + 1n} {vccd})
ren en_drive en 1k

.control
set num_threads=1
save en ready rf_in out_p out_n
set wr_singlescale
set wr_vecnames

tran 20p 3700n 0 200p
wrdata wake_x0.txt v(en) v(ready) v(rf_in) v(out_p) v(out_n)
rusage time

alterparam x_case=1
alterparam gap_start=2100n
alterparam gap_end=2105n
reset
tran 20p 3700n 0 200p
wrdata wake_xvdd.txt v(en) v(ready) v(rf_in) v(out_p) v(out_n)
rusage time
.endc
.end
