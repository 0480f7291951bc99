VREF of one mismatch sample
.include models.spice
.include matched.spice
.include seed.spice
.include bandgap.cir
.option reltol=1e-6

xdut VDD GND VREF IREF bandgap
Vdd VDD GND {vdd}
Cload VREF GND 1p
Viref IREF GND 0.6

.control
op
echo vref_v = $&v(VREF)
.endc

.end
