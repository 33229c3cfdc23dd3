.subckt ditan_analog vdd vss rf_in out_p out_n bias_en start fast
xcontrol vdd vss bias_en start fast bias_en_vdd bias_en_b_vdd start_vdd start_b_vdd fast_vdd fast_b_vdd ditan_control
* The core's CS gate holds (its fast ports) take the start pulse, which ends about 320 ns before
* fast, so the CS gates settle while the follower gates are still held.
xcore vdd vss rf_in d_cgn d_cgp d_csn d_csp vb_cgn vb_cgp vb_csn vb_csp bias_en_vdd bias_en_b_vdd start_vdd start_b_vdd ditan_core
xbuf_p vdd vss d_cgn d_cgp out_p vb_sf vb_tail bias_en_vdd bias_en_b_vdd fast_vdd fast_b_vdd ditan_buffer
xbuf_n vdd vss d_csn d_csp out_n vb_sf vb_tail bias_en_vdd bias_en_b_vdd fast_vdd fast_b_vdd ditan_buffer
xbias vdd vss bias_en_vdd bias_en_b_vdd kick vb_cgn vb_cgp vb_csn vb_csp vb_sf vb_tail ditan_bias
xstartup vdd vss bias_en_vdd bias_en_b_vdd start_vdd kick ditan_startup
xwake vdd vss rf_in vb_cgp start_vdd ditan_wake
.ends ditan_analog
