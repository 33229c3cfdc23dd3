* DITAN model, sequencer on transistors: en to ready with the 25 MHz clock
* en rises while the clock is low, as in the model's testbench, so no edge is missed or shared.
vccd vccd 0 {vccd}
vclk clk_drive 0 pulse(0 {vccd} 20n 1n 1n 19n 40n)
rclk clk_drive clk 100
vrst rst_drive 0 pwl(0 0 60n 0 61n {vccd})
rrst rst_drive rst_n 1k
ven en_drive 0 pwl(0 0 170n 0 171n {vccd})
ren en_drive en 1k
xsequencer vccd 0 clk rst_n en bias_en start fast ready ditan_sequencer
cready ready 0 20f

* A step of 0.2 ns at most: at 1 ns the clock gate let through an edge that it holds back at finer steps.
.tran 0.2n {stop_time}

.control
set num_threads=1
save en ready vccd
run
let half = v(vccd)[0] / 2
meas tran en_rise when v(en) = $&half rise=1
meas tran ready_rise when v(ready) = $&half rise=1
let ready_ns = (ready_rise - en_rise) * 1e9
echo "model_value ready_ns $&ready_ns"
rusage time
.endc
.end
