* DITAN sleep current, whole circuit asleep with the clock running, both supplies
* Two runs: asleep by en low with rst_n released, then asleep by rst_n low with en high.
.param sleep_case=0
vsrc src 0 dc 0
rsrc src ext 50
.include benches/include/pin.spice
.include benches/include/whole.spice

* RESET AND EN
vrst rst_drive 0 pwl(0 0 60n 0 61n {vccd * (1 - sleep_case)})
rrst rst_drive rst_n 1k
ven en_drive 0 pwl(0 0 100n 0 101n {vccd * sleep_case})
ren en_drive en 1k

.include benches/measure/sleep.spice
.end
