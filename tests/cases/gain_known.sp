* Known answer for the gain measure: out_p = 2 v(rf_in) and out_n = -2 v(rf_in), so 12.04 dB
vsrc rf_in 0 dc 0 ac 1
ep out_p 0 rf_in 0 2
en out_n 0 rf_in 0 -2
.include benches/measure/gain.spice
.end
