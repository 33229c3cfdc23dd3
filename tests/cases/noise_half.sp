* Known answer for the noise measure: a 100 ohm shunt at 27 C gives 10 log(1 + 0.5 x 300.15 / 290) = 1.811 dB
vsrc src 0 dc 0 ac 1
rsrc src ext 50
rshunt ext 0 100
eout out_p out_n ext 0 10
vground out_n 0 0
.include benches/measure/noise.spice
.end
