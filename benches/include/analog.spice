* DUT AND LOADS
.include ip/ditan_analog.spice
xdut vdd 0 rf_in out_p out_n bias_en start fast ditan_analog
vdd vdd 0 {vdd}
cload_p out_p 0 1p
cload_n out_n 0 1p

* CONTROL NETS
* Each is held at its rail through 1 kohm, as a cell output would hold it, so no operating point depends on a flop.
rstart 0 start 1k
rfast 0 fast 1k
