.subckt frostamp_routes vssa out vbn vbp sum n1 ng
* the top level's extraction less the leaves' own, at tt
cout out vssa 29f  $ op-amp to frostamp_sc
cvbn vbn vssa 22f  $ reference to the op-amp and the wake network
cvbp vbp vssa 27f  $ reference to the wake network
csum sum vssa 11f  $ frostamp_sc to the op-amp's inverting input
cn1 n1 vssa 9f     $ op-amp to the wake network
cng ng vssa 11f
.ends frostamp_routes
