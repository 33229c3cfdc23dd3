* The power measure with ready high but X left at the supply, as a front end that never woke: no figure may come out
.param vdd=1.8 vccd=1.8
vdd vdd 0 {vdd}
vccd vccd 0 {vccd}
rload_vdd vdd 0 180
rload_vccd vccd 0 1.8k
vready ready 0 pwl(0 0 900n 0 901n {vccd})
ven en 0 {vccd}
vx rf_in 0 1.75
.include benches/measure/power.spice
.end
