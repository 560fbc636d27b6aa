* ngspice start-up for the sizing sweeps, the same device binning as the sign-off runs
set ngbehavior=hsa
set ng_nomodcheck
