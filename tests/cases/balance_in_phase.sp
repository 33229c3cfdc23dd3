* Known answer for the balance measure: out_p = 4 v(rf_in) and out_n = 2 v(rf_in), in phase, so 6.02 dB and 180 degrees of phase error
vsrc rf_in 0 dc 0 ac 1
ep out_p 0 rf_in 0 4
en out_n 0 rf_in 0 2
.include benches/measure/balance.spice
.end
