* The balance measure on a dead amplifier, with outputs of 0.01 and -0.01: no imbalance may come out
vsrc rf_in 0 dc 0 ac 1
ep out_p 0 rf_in 0 0.01
en out_n 0 rf_in 0 -0.01
.include benches/measure/balance.spice
.end
