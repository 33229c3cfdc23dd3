* DUT, SUPPLIES AND LOADS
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
