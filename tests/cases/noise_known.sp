* Known answer for the noise measure: a 50 ohm shunt at 105 C after a 290 K source gives 10 log(1 + 378.15 / 290) = 3.625 dB
.temp 105
vsrc src 0 dc 0 ac 1
rsrc src ext 50
rshunt ext 0 50
eout out_p out_n ext 0 10
vground out_n 0 0
.include benches/measure/noise.spice
.end
