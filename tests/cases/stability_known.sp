* Known answer for the stability measure: a matched 6 dB pad from ext to out_p, with out_n grounded, has mu = 1 / |S21|^2 = 4
rshunt_in ext 0 150.48
rseries ext out_p 37.35
rshunt_out out_p 0 150.48
vground out_n 0 0
.include benches/measure/stability.spice
.end
