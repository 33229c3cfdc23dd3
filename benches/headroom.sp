* DITAN DC headroom, smallest Vds - Vdsat of the signal path and the gate generators
vsrc src 0 dc 0
rsrc src ext 50
.include benches/include/pin.spice
.include benches/include/awake.spice

* CORE PROBES
* The drawn core is simulated as its extraction, whose devices are renumbered and split by finger,
* so each core device is copied here at its schematic size with its terminals held at the core's own
* node voltages. The copies draw nothing from the core, because the sources only sense its nets.
ecgn_d cgn_d 0 xdut.d_cgn 0 1
ecgn_g cgn_g 0 xdut.vb_cgn 0 1
ecgn_s cgn_s 0 rf_in 0 1
xprobe_cgn cgn_d cgn_g cgn_s cgn_s sky130_fd_pr__nfet_01v8_lvt w=200 l=0.18 nf=80 ad=58 as=58 pd=246.4 ps=246.4
ecgp_d cgp_d 0 xdut.d_cgp 0 1
ecgp_g cgp_g 0 xdut.vb_cgp 0 1
xprobe_cgp cgp_d cgp_g cgn_s cgn_s sky130_fd_pr__pfet_01v8_lvt w=300 l=0.35 nf=120 ad=87 as=87 pd=369.6 ps=369.6
ecsn_d csn_d 0 xdut.d_csn 0 1
ecsn_g csn_g 0 xdut.xcore.gate_csn 0 1
xprobe_csn csn_d csn_g 0 0 sky130_fd_pr__nfet_01v8_lvt w=200 l=0.18 nf=100 ad=58 as=58 pd=258 ps=258
ecsp_d csp_d 0 xdut.d_csp 0 1
ecsp_g csp_g 0 xdut.xcore.gate_csp 0 1
xprobe_csp csp_d csp_g vdd vdd sky130_fd_pr__pfet_01v8 w=270 l=0.25 nf=108 ad=78.3 as=78.3 pd=332.64 ps=332.64

.control
set num_threads=1
op

* SIGNAL PATH
let cg_n = abs(@m.xprobe_cgn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xprobe_cgn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let cg_p = abs(@m.xprobe_cgp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xprobe_cgp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let cs_n = abs(@m.xprobe_csn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xprobe_csn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let cs_p = abs(@m.xprobe_csp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xprobe_csp.msky130_fd_pr__pfet_01v8[vdsat])
let follower_p = abs(@m.xdut.xbuf_p.xfollow.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbuf_p.xfollow.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let follower_n = abs(@m.xdut.xbuf_n.xfollow.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbuf_n.xfollow.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let tail_p = abs(@m.xdut.xbuf_p.xtail.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbuf_p.xtail.msky130_fd_pr__nfet_01v8[vdsat])
let tail_n = abs(@m.xdut.xbuf_n.xtail.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbuf_n.xtail.msky130_fd_pr__nfet_01v8[vdsat])

* GATE GENERATORS
let cg_top = abs(@m.xdut.xbias.xmp_cgtop.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmp_cgtop.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let cg_sink = abs(@m.xdut.xbias.xmn_cgsink.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xmn_cgsink.msky130_fd_pr__nfet_01v8[vdsat])
let csn_source = abs(@m.xdut.xbias.xmp_csnsrc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmp_csnsrc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let csp_sink = abs(@m.xdut.xbias.xmn_cspsink.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xmn_cspsink.msky130_fd_pr__nfet_01v8[vdsat])
let tail_source = abs(@m.xdut.xbias.xmp_ptatsrc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmp_ptatsrc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ptat_source = abs(@m.xdut.xbias.xmp_tailsrc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmp_tailsrc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ptat_b = abs(@m.xdut.xbias.xmn_ptat_b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xmn_ptat_b.msky130_fd_pr__nfet_01v8[vdsat])
let sf_source = abs(@m.xdut.xbias.xmp_sfsrc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmp_sfsrc.msky130_fd_pr__pfet_01v8_lvt[vdsat])

foreach name cg_n cg_p cs_n cs_p follower_p follower_n tail_p tail_n cg_top cg_sink csn_source csp_sink tail_source ptat_source ptat_b sf_source
  let margin_mv = $name * 1000
  echo "headroom_{$name}_mv = $&margin_mv"
end
let margins = vector(16)
let margins[0] = cg_n
let margins[1] = cg_p
let margins[2] = cs_n
let margins[3] = cs_p
let margins[4] = follower_p
let margins[5] = follower_n
let margins[6] = tail_p
let margins[7] = tail_n
let margins[8] = cg_sink
let margins[9] = csn_source
let margins[10] = csp_sink
let margins[11] = tail_source
let margins[12] = sf_source
let margins[13] = cg_top
let margins[14] = ptat_source
let margins[15] = ptat_b
let headroom_min_mv = vecmin(margins) * 1000
echo "headroom_min_mv = $&headroom_min_mv"
rusage time
.endc
.end
