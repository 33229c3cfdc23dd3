.subckt ditan vdd vccd vss rf_in out_p out_n clk rst_n en ready
xanalog vdd vss rf_in out_p out_n bias_en start fast ditan_analog
xsequencer vccd vss clk rst_n en bias_en start fast ready ditan_sequencer
.ends ditan
