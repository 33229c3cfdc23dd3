* Garbled input for the noise measure: the source resistor is not named rsrc, so no figure may come out
vsrc src 0 dc 0 ac 1
rsource src ext 50
rshunt ext 0 50
eout out_p out_n ext 0 10
vground out_n 0 0
.include benches/measure/noise.spice
.end
