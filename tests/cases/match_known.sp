* Known answer for the match measure: 150 ohm behind a 50 ohm source reflects 0.5, so -6.02 dB
vsrc src 0 dc 0 ac 1
rsrc src ext 50
rdut ext 0 150
.include benches/measure/match.spice
.end
