* DITAN wake-up, whole circuit on transistors with a 500 MHz tone
* Two runs: the 1 nF starts at 0 V and then at vdd. The first run also sleeps and wakes a second time.
.param x_case=0
.param tone=6.32m
vsrc src 0 dc 0 sin(0 {tone} 500e6)
rsrc src ext 50
.include benches/include/pin.spice
.include benches/include/whole.spice
.ic v(rf_in)={x_case*vdd}

* RESET, WAKE, SLEEP, WAKE
vrst rst_drive 0 pwl(0 0 60n 0 61n {vccd})
rrst rst_drive rst_n 1k
ven en_drive 0 pwl(0 0 100n 0 101n {vccd} 1300n {vccd} 1301n 0 1800n 0 1801n {vccd})
ren en_drive en 1k

.control
set num_threads=1
save en ready rf_in out_p out_n
set wr_singlescale
set wr_vecnames

tran 20p 2900n 0 50p
wrdata wake_x0.txt v(en) v(ready) v(rf_in) v(out_p) v(out_n)

alterparam x_case=1
reset
tran 20p 1300n 0 50p
wrdata wake_xvdd.txt v(en) v(ready) v(rf_in) v(out_p) v(out_n)
.endc
.end
