VREF over temperature with and without the ps2dn diodes
.include models.spice
.include bandgap.cir
.include bandgap_no_wells.cir
.include bandgap_row_wells.cir

* the diodes leak pA to nA, so gmin is lowered below their current
.option reltol=1e-6 gmin=1e-21

Vdd VDD GND {vdd}

xwith VDD GND vref_with iref_with bandgap
Cwith vref_with GND 1p
Vwith iref_with GND 0.6

xrow VDD GND vref_row iref_row bandgap_row_wells
Crow vref_row GND 1p
Vrow iref_row GND 0.6

xwithout VDD GND vref_without iref_without bandgap_no_wells
Cwithout vref_without GND 1p
Vwithout iref_without GND 0.6

.control
save v(vref_with) v(vref_row) v(vref_without)
+ @d.xwith.xdw1.dsky130_fd_pr__model__parasitic__diode_ps2dn[id]
+ @d.xwith.xdw2.dsky130_fd_pr__model__parasitic__diode_ps2dn[id]
dc temp -40 125 5
set wr_singlescale
set wr_vecnames
wrdata wells.txt v(vref_with) v(vref_row) v(vref_without)
+ @d.xwith.xdw1.dsky130_fd_pr__model__parasitic__diode_ps2dn[id]
+ @d.xwith.xdw2.dsky130_fd_pr__model__parasitic__diode_ps2dn[id]
.endc

.end
