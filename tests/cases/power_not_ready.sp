* The power measure with ready rising only inside its averaging window: no figure may come out
.param vdd=1.8 vccd=1.8
vdd vdd 0 {vdd}
vccd vccd 0 {vccd}
rload_vdd vdd 0 180
rload_vccd vccd 0 1.8k
vready ready 0 pwl(0 0 1200n 0 1201n {vccd})
ven en 0 {vccd}
vx rf_in 0 0.9
.include benches/measure/power.spice
.end
