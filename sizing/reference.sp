frostamp sizing: reference current over temperature at ss
* Iref is the drain current of one W=5 L=1 copy of vbn with its drain held at vdd/2.

* KIT, SLOW CORNER, 1.62 V
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include ../design/frostamp_bias.spice

* REFERENCE AND ONE COPY
vdda vdda 0 1.62
vpd pd 0 0
xbias vdda 0 pd vbn vbp frostamp_bias
vcopy half copy 0
vhalf half 0 0.81
xcopy copy vbn 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
set num_threads=1
dc temp -40 85 5
let iref = i(vcopy)

echo "* made by sizing/reference.sp (ss, 1.62 V, -40 to 85 C): temperature in C, iref in A" > data/reference.dat
set appendwrite
set wr_singlescale
set wr_vecnames
wrdata data/reference.dat iref
.endc
.end
