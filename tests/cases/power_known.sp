* Known answer for the power measure: 10 mA from vdd and 1 mA from vccd at 1.8 V, ready at 900 ns, X at mid-supply, so 19.8 mW
.param vdd=1.8 vccd=1.8
vdd vdd 0 {vdd}
vccd vccd 0 {vccd}
rload_vdd vdd 0 180
rload_vccd vccd 0 1.8k
vready ready 0 pwl(0 0 900n 0 901n {vccd})
ven en 0 {vccd}
vx rf_in 0 0.9
.include benches/measure/power.spice
.end
