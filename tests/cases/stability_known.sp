* Known answer for the stability measure: an asymmetric, mismatched, non-reciprocal two-port from ext to out_p, with out_n grounded, whose mu is lowest at 10 MHz
rshunt_in ext 0 300
lseries ext mid 2u
rseries mid out_p 10
rshunt_out out_p 0 68
gforward 0 out_p ext 0 5m
vground out_n 0 0
.include benches/measure/stability.spice
.end
