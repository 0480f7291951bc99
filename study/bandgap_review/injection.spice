VREF with 10 nA injected into X and into Y
.include models.spice
.include bandgap.cir
.option reltol=1e-6

Vdd VDD GND {vdd}

xbase VDD GND vref_base iref_base bandgap
Cbase vref_base GND 1p
Vbase iref_base GND 0.6

xinx VDD GND vref_x iref_x bandgap
Cinx vref_x GND 1p
Vinx iref_x GND 0.6
Iinx GND xinx.x 10n

xiny VDD GND vref_y iref_y bandgap
Ciny vref_y GND 1p
Viny iref_y GND 0.6
Iiny GND xiny.y 10n

* one resistor unit at 0.1 V
xunit unit GND GND sky130_fd_pr__res_high_po_0p69 L=39.3 mult=1
Vunit unit GND 0.1

.control
op
echo vref_base = $&v(vref_base)
echo vref_x = $&v(vref_x)
echo vref_y = $&v(vref_y)
let shift_x = v(vref_x) - v(vref_base)
let shift_y = v(vref_y) - v(vref_base)
echo shift_x = $&shift_x
echo shift_y = $&shift_y
echo vx = $&v(xbase.x)
echo vy = $&v(xbase.y)
echo m1 = $&@m.xbase.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
echo m2 = $&@m.xbase.xm2.msky130_fd_pr__pfet_01v8_lvt[id]
echo m3 = $&@m.xbase.xm3.msky130_fd_pr__pfet_01v8_lvt[id]
echo m4 = $&@m.xbase.xm4.msky130_fd_pr__pfet_01v8_lvt[id]
let unit_ohm = -0.1 / i(Vunit)
echo unit_ohm = $&unit_ohm
.endc

.end
