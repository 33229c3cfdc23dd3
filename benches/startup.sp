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

.csparam vdd_level={vdd}
.save @m.xref.xmn_diode.msky130_fd_pr__nfet_01v8[id]
.save @m.xramp.xmn_diode.msky130_fd_pr__nfet_01v8[id]
.save @m.xwake.xmn_diode.msky130_fd_pr__nfet_01v8[id]
.save @m.xtoggle.xmn_diode.msky130_fd_pr__nfet_01v8[id]
.save vdd_ramp vdd_ramp#branch vdd_wake#branch vdd_toggle#branch

.control
set num_threads=1
tran 0.2n 1500n
let i_ref = @m.xref.xmn_diode.msky130_fd_pr__nfet_01v8[id]
let i_ramp = @m.xramp.xmn_diode.msky130_fd_pr__nfet_01v8[id]
let i_wake = @m.xwake.xmn_diode.msky130_fd_pr__nfet_01v8[id]
let i_toggle = @m.xtoggle.xmn_diode.msky130_fd_pr__nfet_01v8[id]
let error_ramp = abs(i_ramp / i_ref - 1)
let error_wake = abs(i_wake / i_ref - 1)
let error_toggle = abs(i_toggle / i_ref - 1)

* TRIGGERS
let v95 = 0.95 * vdd_level
meas tran t_ramp when v(vdd_ramp)=$&v95 rise=1
let t_wake = 100.5e-9
let t_toggle = 700.5e-9

* LAST ENTRY INTO THE 5% BAND
meas tran entry_ramp when error_ramp=0.05 fall=last
meas tran entry_wake when error_wake=0.05 fall=last
meas tran entry_toggle when error_toggle=0.05 fall=last
meas tran end_error_ramp find error_ramp at=1500n
meas tran end_error_wake find error_wake at=1500n
meas tran end_error_toggle find error_toggle at=1500n
meas tran ref_ua_ramp find i_ramp at=1500n
meas tran ref_ua_wake find i_wake at=1500n
meas tran ref_ua_toggle find i_toggle at=1500n
meas tran ref_ua_alone find i_ref at=1500n

let settle_ramp_ns = (entry_ramp - t_ramp) * 1e9
let settle_wake_ns = (entry_wake - t_wake) * 1e9
let settle_toggle_ns = (entry_toggle - t_toggle) * 1e9
let settle_ns = max(settle_ramp_ns, max(settle_wake_ns, settle_toggle_ns))
let ref_ua = min(ref_ua_ramp, min(ref_ua_wake, ref_ua_toggle)) * 1e6
let end_error = max(end_error_ramp, max(end_error_wake, end_error_toggle))
echo "settle_ramp_ns = $&settle_ramp_ns"
echo "settle_wake_ns = $&settle_wake_ns"
echo "settle_toggle_ns = $&settle_toggle_ns"
* A copy that ends outside the band has not settled, whatever its last crossing says.
if end_error lt 0.05
  echo "settle_ns = $&settle_ns"
else
  echo "startup: a copy ends outside the 5% band"
end
echo "ref_ua = $&ref_ua"
rusage time
.endc
.end
