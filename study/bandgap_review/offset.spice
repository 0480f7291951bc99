gain from an offset at the gate of MPX to VREF
.include models.spice
.include bandgap_offset.cir
.include bandgap_offset_no_m3.cir
.option reltol=1e-6

Vdd VDD GND {vdd}

xschematic VDD GND vref_schematic iref_schematic bandgap_offset
Cschematic vref_schematic GND 1p
Vschematic iref_schematic GND 0.6
Vos_schematic xschematic.xg xschematic.x dc 0

xno_m3 VDD GND vref_no_m3 iref_no_m3 bandgap_offset_no_m3
Cno_m3 vref_no_m3 GND 1p
Vno_m3 iref_no_m3 GND 0.6
Vos_no_m3 xno_m3.xg xno_m3.x dc 0

.control
dc Vos_schematic -0.5m 0.5m 0.5m
let vref = v(vref_schematic)[1]
echo vref_schematic = $&vref
let gain = (v(vref_schematic)[2] - v(vref_schematic)[0]) / 1m
echo gain_schematic = $&gain
dc Vos_no_m3 -0.5m 0.5m 0.5m
let vref = v(vref_no_m3)[1]
echo vref_no_m3 = $&vref
let gain = (v(vref_no_m3)[2] - v(vref_no_m3)[0]) / 1m
echo gain_no_m3 = $&gain
.endc

.end
