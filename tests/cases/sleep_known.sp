* Known answer for the sleep measure: asleep by en, 1 uA from vdd and 2 uA from vccd; asleep by reset, 2 uA and 2 uA, so 4 uA
.param vdd=1.8 vccd=1.8 sleep_case=0
vdd vdd 0 {vdd}
vccd vccd 0 {vccd}
rload_vdd vdd 0 {1.8meg / (1 + sleep_case)}
rload_vccd vccd 0 0.9meg
.include benches/measure/sleep.spice
.end
