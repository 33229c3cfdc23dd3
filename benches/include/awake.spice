.include benches/include/analog.spice
rbias_en vdd bias_en 1k
