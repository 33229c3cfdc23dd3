* The supply measure on a known pair: gain 2 and a 1 GHz high-pass from vccd, so the worst ripple is at 100 MHz
vsrc rf_in 0 dc 0 ac 1
vccd vccd 0 dc 1.8 ac 0
chigh vccd high 1p
rhigh high 0 159.155 $ 1 GHz corner with chigh
bp out_p 0 v = v(rf_in) + 0.5 * v(high)
bn out_n 0 v = -v(rf_in) - 0.5 * v(high)
.include benches/measure/supply.spice
.end
