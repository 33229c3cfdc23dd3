* DITAN active power, whole circuit awake, both supplies
vsrc src 0 dc 0
rsrc src ext 50
.include benches/include/pin.spice
.include benches/include/whole.spice

* RESET AND WAKE
vrst rst_drive 0 pwl(0 0 60n 0 61n {vccd})
rrst rst_drive rst_n 1k
ven en_drive 0 pwl(0 0 100n 0 101n {vccd})
ren en_drive en 1k

.include benches/measure/power.spice
.end
