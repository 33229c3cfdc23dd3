.subckt ditan_control vdd vss bias_en start fast bias_en_vdd bias_en_b_vdd start_vdd start_b_vdd fast_vdd fast_b_vdd

* Only the sequencer outputs that are low asleep are taken in, so no first-stage pMOS sits at a
* vccd-level gate asleep. Every pMOS that is off asleep is at L 0.25 or more, because pfet_01v8 at
* L 0.15 leaks about 90 nA/um at ff_hot and L 0.25 a few pA/um.

* BIAS ENABLE
xmn_en_first en_first bias_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ drives the two output stages
xmp_en_first en_first bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ long, so a vccd high of 1.62 V holds it off at vdd 1.98 V
xmn_en_second en_second en_first vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.0 ps=1.0 $ minimum, drives one stage
xmp_en_second en_second en_first vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.24 as=0.24 pd=1.42 ps=1.42 $ off asleep
xmn_en_out bias_en_vdd en_first vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16 $ about 1.4 pF of sleep-switch gates and the sink kick MIM
xmp_en_out bias_en_vdd en_first vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 nf=4 ad=2.9 as=2.9 pd=12.32 ps=12.32 $ off asleep, about 2 ns rise into 1.4 pF at ss_cold
xmn_en_b_out bias_en_b_vdd en_second vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=7.16 ps=7.16 $ about 2.2 pF of sleep-switch gates and the top kick MIM
xmp_en_b_out bias_en_b_vdd en_second vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16 $ on asleep, so L 0.15
cw_en_first en_first vss 3f $ wire estimate
cw_en_second en_second vss 2f $ wire estimate
cw_bias_en_vdd bias_en_vdd vss 20f $ wire estimate
cw_bias_en_b_vdd bias_en_b_vdd vss 20f $ wire estimate

* START PULSE
xmn_start_first start_first start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.0 ps=1.0 $ minimum, drives two small stages
xmp_start_first start_first start vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.24 as=0.24 pd=1.42 ps=1.42 $ long, as in the enable input
xmn_start_second start_second start_first vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.0 ps=1.0 $ minimum, drives one stage
xmp_start_second start_second start_first vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.24 as=0.24 pd=1.42 ps=1.42 $ off asleep
xmn_start_out start_vdd start_first vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ about 0.15 pF of hold-switch gates, the start-up and the X pull-down
xmp_start_out start_vdd start_first vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58 $ off asleep
xmn_start_b_out start_b_vdd start_second vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ about 0.2 pF of hold-switch gates
xmp_start_b_out start_b_vdd start_second vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ on asleep, so L 0.15
cw_start_first start_first vss 2f $ wire estimate
cw_start_second start_second vss 2f $ wire estimate
cw_start_vdd start_vdd vss 10f $ wire estimate
cw_start_b_vdd start_b_vdd vss 10f $ wire estimate

* FAST CHARGE
xmn_fast_first fast_first fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.0 ps=1.0 $ minimum, drives two small stages
xmp_fast_first fast_first fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.24 as=0.24 pd=1.42 ps=1.42 $ long, as in the enable input
xmn_fast_second fast_second fast_first vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.0 ps=1.0 $ minimum, drives one stage
xmp_fast_second fast_second fast_first vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.24 as=0.24 pd=1.42 ps=1.42 $ off asleep
xmn_fast_out fast_vdd fast_first vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ about 60 fF of switch gates
xmp_fast_out fast_vdd fast_first vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ off asleep
xmn_fast_b_out fast_b_vdd fast_second vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ about 0.2 pF of switch gates
xmp_fast_b_out fast_b_vdd fast_second vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ on asleep, so L 0.15
cw_fast_first fast_first vss 2f $ wire estimate
cw_fast_second fast_second vss 2f $ wire estimate
cw_fast_vdd fast_vdd vss 10f $ wire estimate
cw_fast_b_vdd fast_b_vdd vss 10f $ wire estimate

.ends ditan_control
