loop gain by impedance at vg and by double injection at the amplifier output
.include models.spice
.include bandgap.cir
.include bandgap_split.cir

Vdd VDD GND {vdd}

* impedance at vg with the loop closed and with X and Y held
xclosed VDD GND vref_closed iref_closed bandgap
Cclosed vref_closed GND 1p
Vclosed iref_closed GND 0.6
Iclosed GND xclosed.vg dc 0 ac 1

xheld VDD GND vref_held iref_held bandgap
Cheld vref_held GND 1p
Vheld iref_held GND 0.6
Cx xheld.x GND 1
Cy xheld.y GND 1
Iheld GND xheld.vg dc 0 ac 1

* voltage injected in series between the amplifier output vgo and vg
xvoltage VDD GND vref_voltage iref_voltage bandgap_split
Cvoltage vref_voltage GND 1p
Vvoltage iref_voltage GND 0.6
Vinject xvoltage.vg xvoltage.vgo dc 0 ac 1

* current injected into vgo, vg side current through the probe
xcurrent VDD GND vref_current iref_current bandgap_split
Ccurrent vref_current GND 1p
Vcurrent iref_current GND 0.6
Vprobe xcurrent.vg xcurrent.vgo dc 0
Iinject GND xcurrent.vgo dc 0 ac 1

.control
ac dec 50 1 1e8
let blackman = v(xheld.vg) / v(xclosed.vg) - 1
let voltage_ratio = -v(xvoltage.vgo) / v(xvoltage.vg)
let current_ratio = 1 / (-i(Vprobe)) - 1
let middlebrook = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
let blackman_magnitude = abs(blackman)
let blackman_phase = 180 / pi * cph(blackman)
let middlebrook_magnitude = abs(middlebrook)
let middlebrook_phase = 180 / pi * cph(middlebrook)
set wr_singlescale
set wr_vecnames
wrdata loop.txt blackman_magnitude blackman_phase middlebrook_magnitude middlebrook_phase
.endc

.end
