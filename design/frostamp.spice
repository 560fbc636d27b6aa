.subckt frostamp vdda vssa vin vcm out phi1 phi1e phi2 pd pre

* BIAS
xbias vdda vssa pd vbn vbp frostamp_bias

* OP-AMP
xamp vdda vssa vcm sum out vbn pd n1 ng frostamp_opamp

* FAST WAKE
xwake vdda vssa pd pre vbn vbp n1 ng frostamp_wake

* SWITCHED-CAPACITOR NETWORK
xsc vdda vssa vin vcm sum out phi1 phi1e phi2 frostamp_sc

.ends frostamp
