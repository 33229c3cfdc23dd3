* DITAN bias start-up from the zero-current state, no start pulse
* Three copies with the start-up: supply ramp, bias_en rising, and bias_en dropped and raised again.
* A fourth copy has no start-up and is solved at its working point from a nodeset; it is the reference.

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

.save @m.xref.xmn_diode.msky130_fd_pr__nfet_01v8[id]
.save @m.xramp.xmn_diode.msky130_fd_pr__nfet_01v8[id]
.save @m.xwake.xmn_diode.msky130_fd_pr__nfet_01v8[id]
.save @m.xtoggle.xmn_diode.msky130_fd_pr__nfet_01v8[id]
.save vdd_ramp en_wake en_toggle

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2n 1500n
let i_ref = @m.xref.xmn_diode.msky130_fd_pr__nfet_01v8[id]
let i_ramp = @m.xramp.xmn_diode.msky130_fd_pr__nfet_01v8[id]
let i_wake = @m.xwake.xmn_diode.msky130_fd_pr__nfet_01v8[id]
let i_toggle = @m.xtoggle.xmn_diode.msky130_fd_pr__nfet_01v8[id]
let v_ramp = v(vdd_ramp)
let v_wake = v(en_wake)
let v_toggle = v(en_toggle)
wrdata startup.txt i_ref i_ramp i_wake i_toggle v_ramp v_wake v_toggle
rusage time
.endc
.end
