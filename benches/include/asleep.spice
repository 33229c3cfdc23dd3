.include benches/include/analog.spice
rbias_en 0 bias_en 1k
rbias_en_b vdd bias_en_b 1k
