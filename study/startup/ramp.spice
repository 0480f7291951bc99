Supply ramp into the bandgap, coupling into X and Y
.include models.spice
.include bandgap.cir
.include parts.spice

xdut VDD GND VREF IREF bandgap
Vdd VDD GND DC 0 PWL(0 0 1u {vdd})
Cload VREF GND 1p
Viref IREF GND 0.6

* spare well junctions and element units, set to the final node voltages
* after the ramp for the capacitance check
xwell_x_zero GND junction_x_zero well_x
Vwell_x_zero junction_x_zero GND 0 ac 1
xwell_x GND junction_x well_x
Vwell_x junction_x GND 0 ac 1
xwell_d2_zero GND junction_d2_zero well_d2
Vwell_d2_zero junction_d2_zero GND 0 ac 1
xwell_d2 GND junction_d2 well_d2
Vwell_d2 junction_d2 GND 0 ac 1
xunit_x element_x GND unit_x
Vunit_x element_x GND 0 ac 1
xunit_d2 element_d2 GND unit_d2
Vunit_d2 element_d2 GND 0 ac 1

.control
set wr_singlescale
set wr_vecnames

tran 10n 30u 0 10n
wrdata ramp.txt v(VDD) v(xdut.x) v(xdut.y) v(xdut.d2) v(xdut.vg) v(VREF)
+ i(v.xdut.vpair_x) i(v.xdut.vpair_y) i(v.xdut.vmirror_x) i(v.xdut.vmirror_y)

* capacitance from the ac current at 1 MHz
let last = length(time) - 1
let final_x = v(xdut.x)[last]
let final_d2 = v(xdut.d2)[last]
alter vwell_x dc = $&final_x
alter vunit_x dc = $&final_x
alter vwell_d2 dc = $&final_d2
alter vunit_d2 dc = $&final_d2
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let cap_well_x_zero = -imag(i(vwell_x_zero)) / omega
let cap_well_x = -imag(i(vwell_x)) / omega
let cap_well_d2_zero = -imag(i(vwell_d2_zero)) / omega
let cap_well_d2 = -imag(i(vwell_d2)) / omega
let cap_unit_x = -imag(i(vunit_x)) / omega
let cap_unit_d2 = -imag(i(vunit_d2)) / omega
wrdata caps.txt cap_well_x_zero cap_well_x cap_well_d2_zero cap_well_d2
+ cap_unit_x cap_unit_d2
.endc

.end
