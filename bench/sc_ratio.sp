frostamp sc_ratio: ratio of Cs to Cf from the AC currents that vin and out drive into sum

* SUPPLIES AND PHASES
* Sampling configuration with the feedback switch open: Cs's bottom plate follows vin through
* the sampling switch. sum and out are held at vcm by sources, so sum is an AC ground and no
* amplifier takes part. The ratio of the two currents into sum is the gain that an amplifier with
* sum as its virtual ground would give, and capacitance from sum to anything else drops out.
Vdda vdda 0 {vdd}
Vssa vssa 0 0
Vphi1 phi1 0 {vdd}
Vphi1e phi1e 0 0
Vphi2 phi2 0 0
Vcm vcm 0 0.9
Vin vin 0 dc 0.9 ac 1
Vsum sum 0 dc 0.9 ac 0
Vout out 0 dc 0.9 ac 0

xsc vdda vssa vin vcm sum out phi1 phi1e phi2 frostamp_sc

.control
set num_threads=1

* CURRENT THROUGH CS
* 100 kHz, where the switches' RC is negligible
ac lin 1 100k 100k
let sampled_ua = mag(i(vsum))*1e6

* CURRENT THROUGH CF
alter vin acmag = 0
alter vout acmag = 1
ac lin 1 100k 100k
let feedback_ua = mag(i(vsum))*1e6

let cs_ua = ac1.sampled_ua
let ratio = cs_ua / feedback_ua
print cs_ua feedback_ua
print ratio
.endc
.end
