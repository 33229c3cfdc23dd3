* Known answer for the balance measure: out_p twice as large as out_n and opposite, so 6.02 dB and no phase error
vsrc rf_in 0 dc 0 ac 1
ep out_p 0 rf_in 0 2
en out_n 0 rf_in 0 -1
.include benches/measure/balance.spice
.end
