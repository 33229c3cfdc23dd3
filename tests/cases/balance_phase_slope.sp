* Known answer for the phase measure: out_p lags through an RC of 32.632 fs, so 5.853 degrees at 500 MHz and 10.0 at 860 MHz
vsrc rf_in 0 dc 0 ac 1
rlag rf_in lag 1k
clag lag 0 32.632f
ep out_p 0 lag 0 1
en out_n 0 rf_in 0 -1
.include benches/measure/balance.spice
.end
