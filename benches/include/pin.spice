* OFF-CHIP COUPLING AND PAD
cext ext rf_in 1n
cpad rf_in 0 0.5p
