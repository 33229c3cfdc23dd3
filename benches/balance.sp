* DITAN output amplitude imbalance at 500 MHz
vsrc src 0 dc 0 ac 1
rsrc src ext 50
.include benches/include/pin.spice
.include benches/include/awake.spice

.include benches/measure/balance.spice
.end
