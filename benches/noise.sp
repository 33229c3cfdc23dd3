* DITAN noise figure, 100 to 860 MHz, source at 290 K
vsrc src 0 dc 0 ac 1
rsrc src ext 50
.include benches/include/pin.spice
.include benches/include/awake.spice

.include benches/measure/noise.spice
.end
