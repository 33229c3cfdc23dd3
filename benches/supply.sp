* DITAN vccd ripple to out_p - out_n, awake, 25 to 100 MHz
* ditan_analog is driven by the sequencer's own output cells, sky130_fd_sc_hd__buf_4 on vccd, with
* their inputs at the levels the logic holds once ready is set. The whole ditan is not used, because
* an .op leaves its flops wherever Newton's method lands, and only these cells reach the analog.
vsrc src 0 dc 0 ac 1
rsrc src ext 50
.include benches/include/pin.spice

* DUT, SUPPLIES AND LOADS
.include ip/ditan_analog.spice
xdut vdd 0 rf_in out_p out_n bias_en start fast ditan_analog
vdd vdd 0 {vdd}
vccd vccd 0 dc {vccd} ac 0
cload_p out_p 0 1p
cload_n out_n 0 1p

* SEQUENCER OUTPUT CELLS
xbuf_bias_en vccd 0 0 vccd vccd bias_en sky130_fd_sc_hd__buf_4
xbuf_start 0 0 0 vccd vccd start sky130_fd_sc_hd__buf_4
xbuf_fast 0 0 0 vccd vccd fast sky130_fd_sc_hd__buf_4

.include benches/measure/supply.spice
.end
