* Estimates of the wires between the leaves, for the testbenches that wire the leaves themselves
.subckt frostamp_routes vssa out vbn vbp
cout out vssa 55f  $ op-amp to Cf, the feedback switch and the load
cvbn vbn vssa 10f  $ reference to the op-amp and the wake network
cvbp vbp vssa 5f   $ reference to the wake network
.ends frostamp_routes
