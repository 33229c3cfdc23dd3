* Known answer for the sleep measure: 1 uA from vdd and 2 uA from vccd, so 3 uA in all
.param vdd=1.8 vccd=1.8
vdd vdd 0 {vdd}
vccd vccd 0 {vccd}
rload_vdd vdd 0 1.8meg
rload_vccd vccd 0 0.9meg
.include benches/measure/sleep.spice
.end
