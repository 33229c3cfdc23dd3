* DUT, SUPPLIES AND LOADS
* The kit cells' internal nodes hold a few fC, under ngspice's default charge tolerance of 10 fC, so their
* truncation error would bound no step and only a small maximum step kept the sequencer right. At 0.1 fC
* it bounds the step at every clock edge, and the benches may take long steps between the edges.
.option chgtol=1e-16
.include ip/ditan_analog.spice
.include ip/ditan.spice
xdut vdd vccd 0 rf_in out_p out_n clk rst_n en ready ditan
vdd vdd 0 {vdd}
vccd vccd 0 {vccd}
cload_p out_p 0 1p
cload_n out_n 0 1p
cload_ready ready 0 20f

* CLOCK
* 25 MHz with 1 ns edges, driven through 100 ohm.
vclk clk_drive 0 pulse(0 {vccd} 20n 1n 1n 19n 40n)
rclk clk_drive clk 100
