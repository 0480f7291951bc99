VREF over temperature with and without the start-up devices
.include models.spice
.include bandgap.cir
.include bandgap_no_m3.cir
.include bandgap_no_mk.cir
.include bandgap_no_start.cir
.option reltol=1e-6

Vdd VDD GND {vdd}

xschematic VDD GND vref_schematic iref_schematic bandgap
Cschematic vref_schematic GND 1p
Vschematic iref_schematic GND 0.6

xno_m3 VDD GND vref_no_m3 iref_no_m3 bandgap_no_m3
Cno_m3 vref_no_m3 GND 1p
Vno_m3 iref_no_m3 GND 0.6

xno_mk VDD GND vref_no_mk iref_no_mk bandgap_no_mk
Cno_mk vref_no_mk GND 1p
Vno_mk iref_no_mk GND 0.6

xno_start VDD GND vref_no_start iref_no_start bandgap_no_start
Cno_start vref_no_start GND 1p
Vno_start iref_no_start GND 0.6

.control
dc temp -40 125 5
set wr_singlescale
set wr_vecnames
wrdata tempco.txt v(vref_schematic) v(vref_no_m3) v(vref_no_mk) v(vref_no_start)
.endc

.end
