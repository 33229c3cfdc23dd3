.subckt ditan_startup vdd vss bias_en bias_en_b start kick

* CURRENT SENSE
* starved is pulled up by a small fixed current and down by a tenth of the reference, so it stays
* high, and the injector on, whenever the reference runs below about ten times the pull-up. No
* state is kept, so any gap on bias_en, however short, leaves a stuck reference to restart.
* The pull-up is switched at its starved end, so the wake edge lifts starved. A switch at the vdd
* end let the channel charge of the long device throw starved 0.46 V below vss at each wake.
xmp_pullup pullup_mid vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.0 ps=1.0 $ 0.7 uA at ss_cold, 2.1 uA at ff_hot, the awake sense current
xmp_pullup_switch starved bias_en_b pullup_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.0 ps=1.0 $ small channel charge, L 0.25 for low leakage asleep
xmn_sense starved kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ one finger of the reference diode
xmn_starved_off starved bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.0 ps=1.0 $ minimum, holds the sense node asleep
cw_starved starved vss 2f $ wire estimate
cw_pullup_mid pullup_mid vss 1f $ wire estimate

* INJECTOR
xmn_inject_inv inject_gate starved vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.0 ps=1.0 $ minimum inverter
xmp_inject_inv inject_gate starved vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=1.42 ps=1.42 $ minimum inverter, on asleep
xmp_inject kick inject_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ 45 uA at ss_cold into about 0.45 pF of kick
cw_inject_gate inject_gate vss 2f $ wire estimate

* START PULSE
* The pulse adds a second pull-up of the same size, which a running reference still overrides,
* so the second kick only reaches a stuck reference. This one is switched at its vdd end, because
* at its starved end the switch dumped the charge held between the two devices onto starved, and
* at 1.98 V with high resistors that fired the injector into a running reference.
xmp_start_inv start_b start vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=1.42 ps=1.42 $ minimum inverter, on asleep
xmn_start_inv start_b start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.0 ps=1.0 $ long, so that the pull-up turns on over a few ns
xmp_start_switch start_top start_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.0 ps=1.0 $ small edge charge, L 0.25 for low leakage asleep
xmp_start_pullup starved vss start_top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.0 ps=1.0 $ equal to xmp_pullup
xc_start_top start_top vdd sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 35 fF, holds start_top while both devices are off
cw_start_b start_b vss 2f $ wire estimate
cw_start_top start_top vss 1f $ wire estimate

.ends ditan_startup
