* The supply measure on a dead amplifier, gain 0.01, with ripple 0.001: no ripple may come out
vsrc rf_in 0 dc 0 ac 1
vccd vccd 0 dc 1.8 ac 0
bp out_p 0 v = 0.005 * v(rf_in) + 0.0005 * v(vccd)
bn out_n 0 v = -0.005 * v(rf_in) - 0.0005 * v(vccd)
.include benches/measure/supply.spice
.end
