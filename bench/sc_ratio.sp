frostamp sc_ratio: ratio of Cs to Cf from the charge that vin moves through sum into out

* SUPPLIES AND PHASES
* Sampling configuration with the feedback switch open: Cs's bottom plate follows vin, and
* sum is held at vcm by an ideal amplifier whose output drives Cf's bottom plate.
Vdda vdda 0 {vdd}
Vssa vssa 0 0
Vphi1 phi1 0 {vdd}
Vphi1e phi1e 0 0
Vphi2 phi2 0 0
Vcm vcm 0 0.9
Vin vin 0 dc 0.9 ac 1

xsc vdda vssa vin vcm sum out phi1 phi1e phi2 frostamp_sc

* CHARGE AMPLIFIER
* 1 Gohm across Cf gives sum its operating point; its pole at 0.16 kHz is far below the
* 100 kHz of the measurement, where the switches' RC is also negligible.
Eamp out vcm vcm sum 1e6
Rfb out sum 1G noisy=0

.control
set num_threads=1
op
let sum_v = v(sum)
let out_v = v(out)
print sum_v out_v
ac lin 1 100k 100k
let ratio = mag(v(out)) / mag(v(vin))
* a ratio taken with sum away from vcm means the switches are not where they should be
if abs(op1.sum_v - 0.9) < 0.05
  print ratio
else
  echo operating point off: sum is not within 50 mV of vcm
end
.endc
.end
