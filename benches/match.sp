* DITAN input match, S11 at the off-chip side of the 1 nF
* With a 1 V open-circuit source behind 50 ohm, the reflection is 2 v(ext) - 1.
vsrc src 0 dc 0 ac 1
rsrc src ext 50
.include benches/include/pin.spice
.include benches/include/awake.spice

.include benches/measure/match.spice
.end
