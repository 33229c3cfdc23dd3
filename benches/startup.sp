* DITAN bias start-up from the zero-current state and after short en gaps
* Three copies with the start-up and no start pulse: supply ramp, bias_en rising, and bias_en dropped
* and raised again. Six more run en gaps of 2, 5 and 40 ns, each without and with a start pulse.
* A last copy has no start-up and is solved at its working point from a nodeset; it is the reference.

* GAP CASE
* The copy is driven through the control buffers, as in ditan_analog, because 1 kohm into the
* enable lines would round a 2 ns gap off. en falls at 400 ns for gap seconds. The start pulse
* rises delay seconds after en returns and lasts eleven 25 MHz cycles, as the sequencer gives it.
.subckt gap_case gap=2e-9 delay=40e-9 pulse=0
vsupply supply 0 {vdd}
xbias supply 0 enable enable_b kick cgn cgp csn csp sf tail ditan_bias
xstartup supply 0 enable enable_b start kick ditan_startup
xcontrol supply 0 en_in start_in fast_in enable enable_b start start_b fast fast_b ditan_control
ven en_drive 0 pwl(0 {vccd} 400e-9 {vccd} 400.5e-9 0 {400e-9 + gap} 0 {400.5e-9 + gap} {vccd})
vstart start_drive 0 pwl(0 0 {400e-9 + gap + delay} 0 {400.5e-9 + gap + delay} {pulse * vccd}
+ {840e-9 + gap + delay} {pulse * vccd} {840.5e-9 + gap + delay} 0)
ren en_drive en_in 1k
rstart start_drive start_in 1k
rfast 0 fast_in 1k
.ends gap_case

* WORKING POINT WITHOUT START-UP
vdd_ref vdd_ref 0 {vdd}
xref vdd_ref 0 en_ref en_ref_b kick_ref cgn_ref cgp_ref csn_ref csp_ref sf_ref tail_ref ditan_bias
ren_ref vdd_ref en_ref 1k
ren_ref_b 0 en_ref_b 1k
.nodeset v(kick_ref)=0.8

* SUPPLY RAMP
vdd_ramp vdd_ramp 0 pwl(0 0 100n 0 300n {vdd})
xramp vdd_ramp 0 en_ramp en_ramp_b kick_ramp cgn_ramp cgp_ramp csn_ramp csp_ramp sf_ramp tail_ramp ditan_bias
xramp_start vdd_ramp 0 en_ramp en_ramp_b start_ramp kick_ramp ditan_startup
ren_ramp vdd_ramp en_ramp 1k
ren_ramp_b 0 en_ramp_b 1k
rstart_ramp 0 start_ramp 1k

* BIAS_EN RISING
vdd_wake vdd_wake 0 {vdd}
xwake vdd_wake 0 en_wake en_wake_b kick_wake cgn_wake cgp_wake csn_wake csp_wake sf_wake tail_wake ditan_bias
xwake_start vdd_wake 0 en_wake en_wake_b start_wake kick_wake ditan_startup
ven_wake en_wake_drive 0 pwl(0 0 100n 0 101n {vdd})
ven_wake_b en_wake_b_drive 0 pwl(0 {vdd} 100n {vdd} 101n 0)
ren_wake en_wake_drive en_wake 1k
ren_wake_b en_wake_b_drive en_wake_b 1k
rstart_wake 0 start_wake 1k

* BIAS_EN DROPPED AND RAISED
vdd_toggle vdd_toggle 0 {vdd}
xtoggle vdd_toggle 0 en_toggle en_toggle_b kick_toggle cgn_toggle cgp_toggle csn_toggle csp_toggle sf_toggle tail_toggle ditan_bias
xtoggle_start vdd_toggle 0 en_toggle en_toggle_b start_toggle kick_toggle ditan_startup
ven_toggle en_toggle_drive 0 pwl(0 {vdd} 400n {vdd} 401n 0 700n 0 701n {vdd})
ven_toggle_b en_toggle_b_drive 0 pwl(0 0 400n 0 401n {vdd} 700n {vdd} 701n 0)
ren_toggle en_toggle_drive en_toggle 1k
ren_toggle_b en_toggle_b_drive en_toggle_b 1k
rstart_toggle 0 start_toggle 1k

* EN GAPS
* The start pulse comes 40, 60 and 80 ns after en returns, across the sequencer's range.
xgap2 gap_case gap=2e-9
xgap5 gap_case gap=5e-9
xgap40 gap_case gap=40e-9
xgap2_start gap_case gap=2e-9 delay=40e-9 pulse=1
xgap5_start gap_case gap=5e-9 delay=60e-9 pulse=1
xgap40_start gap_case gap=40e-9 delay=80e-9 pulse=1

.save @m.xref.xmn_diode.msky130_fd_pr__nfet_01v8[id]
.save @m.xramp.xmn_diode.msky130_fd_pr__nfet_01v8[id]
.save @m.xwake.xmn_diode.msky130_fd_pr__nfet_01v8[id]
.save @m.xtoggle.xmn_diode.msky130_fd_pr__nfet_01v8[id]
.save @m.xgap2.xbias.xmn_diode.msky130_fd_pr__nfet_01v8[id]
.save @m.xgap5.xbias.xmn_diode.msky130_fd_pr__nfet_01v8[id]
.save @m.xgap40.xbias.xmn_diode.msky130_fd_pr__nfet_01v8[id]
.save @m.xgap2_start.xbias.xmn_diode.msky130_fd_pr__nfet_01v8[id]
.save @m.xgap5_start.xbias.xmn_diode.msky130_fd_pr__nfet_01v8[id]
.save @m.xgap40_start.xbias.xmn_diode.msky130_fd_pr__nfet_01v8[id]
.save vdd_ramp en_wake en_toggle xgap2.en_in xgap5.en_in xgap40.en_in xgap2_start.en_in xgap5_start.en_in xgap40_start.en_in
.save xgap2_start.start xgap5_start.start xgap40_start.start

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Steps of at most 0.5 ns: at tt the settling times came within 0.25 ns of those at 0.2 ns steps.
tran 0.2n 1500n 0 0.5n
let i_ref = @m.xref.xmn_diode.msky130_fd_pr__nfet_01v8[id]
let i_ramp = @m.xramp.xmn_diode.msky130_fd_pr__nfet_01v8[id]
let i_wake = @m.xwake.xmn_diode.msky130_fd_pr__nfet_01v8[id]
let i_toggle = @m.xtoggle.xmn_diode.msky130_fd_pr__nfet_01v8[id]
let i_gap2 = @m.xgap2.xbias.xmn_diode.msky130_fd_pr__nfet_01v8[id]
let i_gap5 = @m.xgap5.xbias.xmn_diode.msky130_fd_pr__nfet_01v8[id]
let i_gap40 = @m.xgap40.xbias.xmn_diode.msky130_fd_pr__nfet_01v8[id]
let i_gap2_start = @m.xgap2_start.xbias.xmn_diode.msky130_fd_pr__nfet_01v8[id]
let i_gap5_start = @m.xgap5_start.xbias.xmn_diode.msky130_fd_pr__nfet_01v8[id]
let i_gap40_start = @m.xgap40_start.xbias.xmn_diode.msky130_fd_pr__nfet_01v8[id]
let v_ramp = v(vdd_ramp)
let v_wake = v(en_wake)
let v_toggle = v(en_toggle)
let v_gap2 = v(xgap2.en_in)
let v_gap5 = v(xgap5.en_in)
let v_gap40 = v(xgap40.en_in)
let v_gap2_start = v(xgap2_start.en_in)
let v_gap5_start = v(xgap5_start.en_in)
let v_gap40_start = v(xgap40_start.en_in)
let s_gap2_start = v(xgap2_start.start)
let s_gap5_start = v(xgap5_start.start)
let s_gap40_start = v(xgap40_start.start)
wrdata startup.txt i_ref i_ramp i_wake i_toggle i_gap2 i_gap5 i_gap40 i_gap2_start i_gap5_start i_gap40_start
+ v_ramp v_wake v_toggle v_gap2 v_gap5 v_gap40 v_gap2_start v_gap5_start v_gap40_start s_gap2_start s_gap5_start s_gap40_start
rusage time
.endc
.end
