.subckt ditan_startup vdd vss bias_en bias_en_b start kick

* ARM NODE
* arm is high while the reference is off. The MIM to vdd lifts it on a supply ramp, when
* bias_en rises with vdd and the sleep pull-up never acts.
xmp_arm_sleep arm bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ long for low leakage when hot
xc_arm_ramp vdd arm sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ about 0.13 pF, lifts arm on a supply ramp
cw_arm arm vss 5f $ wire estimate

* SENSE
* A running reference discharges arm, then this device sits at zero Vds and draws nothing.
xmn_sense arm kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ a tenth of the reference diode

* INJECTOR
xmp_inject_en inject_top bias_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ long for low leakage when hot
xmn_inject inject_top arm kick vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ long, so a kick stays near the reference current
cw_inject_top inject_top vss 2f $ wire estimate

* START PULSE
* The pulse re-arms through a weak pull-up that a running reference overrides, so a second
* kick only reaches a stuck reference.
xmp_start_inv start_b start vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=1.42 ps=1.42 $ minimum inverter for the start pulse
xmn_start_inv start_b start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.0 ps=1.0 $ minimum inverter for the start pulse
xmp_arm_start arm start_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.0 ps=1.0 $ weaker than the sense device
cw_start_b start_b vss 2f $ wire estimate

.ends ditan_startup
