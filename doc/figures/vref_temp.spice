* bandgap VREF against temperature at tt and 1.8 V
.include models.spice
.include bandgap.spice
xdut VDD 0 VREF IREF bandgap
Vdd VDD 0 1.8
Cload VREF 0 1p
Viref IREF 0 0.6
.control
dc temp -40 125 5
set gnuplot_terminal=png/quit
gnuplot bandgap_vref_temp v(VREF) xlabel 'temperature (C)' ylabel 'VREF (V)' title 'bandgap at tt, 1.8 V'
.endc
.end
