.subckt ditan vdd vccd vss rf_in out_p out_n clk rst_n en ready
* bias_en_b and fast_b are left open, because ditan_analog derives both complements on vdd.
xanalog vdd vss rf_in out_p out_n bias_en start fast ditan_analog
xsequencer vccd vss clk rst_n en bias_en bias_en_b start fast fast_b ready ditan_sequencer
.ends ditan
