* DITAN sleep current, whole circuit asleep with the clock running, both supplies
vsrc src 0 dc 0
rsrc src ext 50
.include benches/include/pin.spice
.include benches/include/whole.spice

* RESET RELEASED, NO WAKE
vrst rst_drive 0 pwl(0 0 60n 0 61n {vccd})
rrst rst_drive rst_n 1k
ren 0 en 1k

.include benches/measure/sleep.spice
.end
