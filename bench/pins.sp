frostamp pins: input capacitance of each pin at 1 MHz, awake and in the reset phase
.include "$ROOT/design/frostamp.spice"

* SUPPLIES
Vdda vdda 0 {vdd}
Vssa vssa 0 0

* PINS
* Every pin is held at its level in the reset phase, and each in turn gets the small signal.
Vvin vin 0 DC 0.9 AC 0
Vvcm vcm 0 DC 0.9 AC 0
Vphi1 phi1 0 DC {vdd} AC 0
Vphi1e phi1e 0 DC {vdd} AC 0
Vphi2 phi2 0 DC 0 AC 0
Vpd pd 0 DC 0 AC 0
Vpre pre 0 DC 0 AC 0

* STAGE AND NEXT-STAGE LOAD
xdut vdda vssa vin vcm out phi1 phi1e phi2 pd pre frostamp
xload out vssa sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

.control
set num_threads=1
foreach pin vin vcm phi1 phi1e phi2 pd pre
  alter v$pin acmag = 1
  ac lin 1 1meg 1meg
  let cap_ff = imag(i(v$pin)) / (2 * pi * 1e6) * -1e15
  set name = pin_{$pin}_ff
  echo "$name = $&cap_ff"
  alter v$pin acmag = 0
end
.endc
.end
