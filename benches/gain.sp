* DITAN gain, rf_in pin to out_p - out_n, 50 to 860 MHz
vsrc src 0 dc 0 ac 1
rsrc src ext 50
.include benches/include/pin.spice
.include benches/include/awake.spice

.include benches/measure/gain.spice
.end
