* Known answer for the balance measure: out_n twice as large as out_p, opposite in phase, so 6.02 dB and no phase error
vsrc rf_in 0 dc 0 ac 1
ep out_p 0 rf_in 0 -1
en out_n 0 rf_in 0 2
.include benches/measure/balance.spice
.end
