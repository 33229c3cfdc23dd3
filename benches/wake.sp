* DITAN wake-up, whole circuit on transistors with a 500 MHz tone
* Two runs. In the first the 1 nF starts at 0 V: the circuit wakes, settles, sleeps for 400 ns and wakes
* again. In the second it starts at vdd: the circuit wakes, drops en for 5 ns just after ready and wakes
* again. The circuit settles to one working point whatever the wake, so the first run's settled windows
* give the settled gain and output levels for all four wakes.
* The tone is on only in windows: around each expected ready and at the two settled windows. en rises with a
* clock edge, or 5 ns after one in the gap wake, so ready comes 916 to 921 ns after it. Each ready window is
* fully on from about 20 ns before ready to 20 ns after the 20 ns that are measured, and the post refuses a
* ready outside it. The tone rises and falls over 10 ns raised-cosine ramps, so it leaves no step on the
* 1 nF. At -40 dBm the circuit is linear and the tone does not move the wake.
.param x_case=0
.param tone=6.32m
* en falls at sleep_start and rises again at sleep_end.
.param sleep_start=1700n sleep_end=2100n
* Tone windows, each fully on from 10 ns after its start to 10 ns before its end. A window that is not
* used starts after the run.
.param w1a=990n w1b=1070n w2a=1440n w2b=1500n w3a=1640n w3b=1700n w4a=2990n w4b=3070n
.func ramp(x) {0.5 - 0.5 * cos(pi * min(max(x, 0), 1))}
.func window(t, a, b) {ramp((t - a) / 10e-9) - ramp((t - b) / 10e-9 + 1)}
bsrc src 0 v = {tone} * sin(2 * pi * 500e6 * time) * (window(time, {w1a}, {w1b}) + window(time, {w2a}, {w2b})
+ + window(time, {w3a}, {w3b}) + window(time, {w4a}, {w4b}))
rsrc src ext 50
.include benches/include/pin.spice
.include benches/include/whole.spice
.ic v(rf_in)={x_case*vdd}

* STEP CONTROL
* Outside the windows the step may grow to 1 ns. A 6 mV tone sets no step of its own, so this 1 pF on a
* 1 GHz source, on in the same windows and tied to nothing else, holds the step near 0.13 ns there through
* its truncation error: about 15 points a tone period.
bpace pace 0 v = sin(2 * pi * 1e9 * time) * (window(time, {w1a}, {w1b}) + window(time, {w2a}, {w2b})
+ + window(time, {w3a}, {w3b}) + window(time, {w4a}, {w4b}))
cpace pace 0 1p

* RESET, WAKE, SLEEP OR GAP, WAKE
vrst rst_drive 0 pwl(0 0 60n 0 61n {vccd})
rrst rst_drive rst_n 1k
ven en_drive 0 pwl(0 0 100n 0 101n {vccd} {sleep_start} {vccd} {sleep_start + 1n} 0 {sleep_end} 0
+ {sleep_end + 1n} {vccd})
ren en_drive en 1k

.control
set num_threads=1
save en ready rf_in out_p out_n
set wr_singlescale
set wr_vecnames

tran 20p 3070n 0 1n
wrdata wake_x0.txt v(en) v(ready) v(rf_in) v(out_p) v(out_n)
rusage time

alterparam x_case=1
alterparam sleep_start=1100n
alterparam sleep_end=1105n
alterparam w2a=1990n
alterparam w2b=2070n
alterparam w3a=10u
alterparam w3b=11u
alterparam w4a=10u
alterparam w4b=11u
reset
tran 20p 2070n 0 1n
wrdata wake_xvdd.txt v(en) v(ready) v(rf_in) v(out_p) v(out_n)
rusage time
.endc
.end
