* Wires between the leaves for the testbenches that wire the leaves themselves, from the
* extraction of the drawn top level less the leaves' own extractions (tt)
.subckt frostamp_routes vssa out vbn vbp sum n1 ng
cout out vssa 29f  $ op-amp to frostamp_sc
cvbn vbn vssa 22f  $ reference to the op-amp and the wake network
cvbp vbp vssa 27f  $ reference to the wake network
csum sum vssa 11f  $ frostamp_sc to the op-amp's inverting input
cn1 n1 vssa 9f     $ op-amp to the wake network
cng ng vssa 11f
.ends frostamp_routes
