.include benches/include/analog.spice
rbias_en vdd bias_en 1k
rbias_en_b 0 bias_en_b 1k
