* frostamp top level: wiring only
.subckt frostamp vdda vssa vin vcm out phi1 phi1e phi2 pd pre

* BIAS
xbias vdda vssa pd vbn vbp frostamp_bias

* OP-AMP
xamp vdda vssa vcm sum out vbn pd n1 ng frostamp_opamp

* FAST WAKE
xwake vdda vssa pd pre vbn vbp n1 ng frostamp_wake

* SWITCHED-CAPACITOR NETWORK
xsc vdda vssa vin vcm sum out phi1 phi1e phi2 frostamp_sc

* ROUTES BETWEEN CELLS
xroutes vssa out vbn vbp frostamp_routes

.ends frostamp

* Estimates of the wires between the leaves, which no cell's extraction sees. The benches that
* wire the leaves themselves place this too.
.subckt frostamp_routes vssa out vbn vbp
cout out vssa 55f  $ op-amp to Cf, the feedback switch and the load
cvbn vbn vssa 10f  $ reference to the op-amp and the wake network
cvbp vbp vssa 5f   $ reference to the wake network
.ends frostamp_routes
