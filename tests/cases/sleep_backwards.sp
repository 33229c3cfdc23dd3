* The sleep measure with vdd taking current in: no figure may come out
.param vdd=1.8 vccd=1.8 sleep_case=0
vdd vdd 0 {vdd}
vccd vccd 0 {vccd}
ipush 0 vdd dc 2u
rload_vccd vccd 0 0.9meg
.include benches/measure/sleep.spice
.end
