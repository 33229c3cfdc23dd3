* DITAN stability factor, rf_in pin to the differential output, 10 MHz to 6 GHz
.include benches/include/pin.spice
.include benches/include/awake.spice

.include benches/measure/stability.spice
.end
