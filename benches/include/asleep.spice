.include benches/include/analog.spice
rbias_en 0 bias_en 1k
