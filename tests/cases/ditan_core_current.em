# Current paths of the core as drawn by layout/ditan_core.tcl before the redraw, read off its GDS.
# Each drain reaches its channel track through one landing of three via2 and three via3 cuts,
# and both supply rails are fed from their left end. Track shares count the load units on the
# far side of the drain pin (12 of 13 for R_CS n, 11 of 13 for R_CS p).
# path branches share layer kind x1 y1 x2 y2
csn_landing_via2 csn 1 via2 cuts 34.9 76.6 36.3 77.1
csn_landing_via3 csn 1 via3 cuts 34.9 76.6 36.3 77.1
csn_spine csn 1 met2 width 34.6 74.0 36.6 74.1
csn_riser csn 1 met4 width 34.6 80.0 36.6 80.1
csn_track_via3 csn 1 via3 cuts 34.9 86.9 36.3 88.95
csn_track csn 0.9231 met3 width 36.5 86.8 36.6 89.05
csn_source_via csn 1 via cuts 20.8 60.0 22.1 61.9
csp_landing_via2 csp 1 via2 cuts 46.5 134.7 47.9 135.3
csp_landing_via3 csp 1 via3 cuts 46.5 134.7 47.9 135.3
csp_spine csp 1 met2 width 46.2 136.0 48.1 136.1
csp_track csp 0.8462 met3 width 48.0 121.5 48.1 123.9
csp_source_via csp 1 via cuts 27.4 148.6 28.7 150.6
cgn_landing_via2 cgn 1 via2 cuts 18.0 76.6 19.5 77.1
cgn_landing_via3 cgn 1 via3 cuts 18.0 76.6 19.5 77.1
cgp_landing_via2 cgn 1 via2 cuts 23.7 134.7 25.3 135.3
cgp_landing_via3 cgn 1 via3 cuts 23.7 134.7 25.3 135.3
rf_in_spine cgn 1 met4 width -0.5 100.0 2.0 100.1
vss_rail cgn+csn+csp 1 met1 width 0.0 59.0 0.1 63.0
vdd_rail cgn+csn+csp 1 met1 width 0.0 147.8 0.1 151.3
