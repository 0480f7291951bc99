VREF over temperature at one process corner
.include models.spice
.include bandgap.cir
.option reltol=1e-6

Vdd VDD GND {vdd}

xschematic VDD GND vref iref bandgap
Cload vref GND 1p
Viref iref GND 0.6

.control
dc temp -40 125 5
set wr_singlescale
set wr_vecnames
wrdata process.txt v(vref)
.endc

.end
