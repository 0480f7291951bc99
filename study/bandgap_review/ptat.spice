VREF over temperature with D2 at all and at half of its units
.include models.spice
.include bandgap.cir
.include bandgap_half_d2.cir
.option reltol=1e-6

Vlow low GND 1.62
Vnominal nominal GND 1.8
Vhigh high GND 1.98

xfull_low low GND vref_full_low iref_full_low bandgap
Cfull_low vref_full_low GND 1p
Vfull_low iref_full_low GND 0.6

xhalf_low low GND vref_half_low iref_half_low bandgap_half_d2
Chalf_low vref_half_low GND 1p
Vhalf_low iref_half_low GND 0.6

xfull_nominal nominal GND vref_full_nominal iref_full_nominal bandgap
Cfull_nominal vref_full_nominal GND 1p
Vfull_nominal iref_full_nominal GND 0.6

xhalf_nominal nominal GND vref_half_nominal iref_half_nominal bandgap_half_d2
Chalf_nominal vref_half_nominal GND 1p
Vhalf_nominal iref_half_nominal GND 0.6

xfull_high high GND vref_full_high iref_full_high bandgap
Cfull_high vref_full_high GND 1p
Vfull_high iref_full_high GND 0.6

xhalf_high high GND vref_half_high iref_half_high bandgap_half_d2
Chalf_high vref_half_high GND 1p
Vhalf_high iref_half_high GND 0.6

.control
dc temp -40 125 5
set wr_singlescale
set wr_vecnames
wrdata ptat.txt v(vref_full_low) v(vref_half_low) v(vref_full_nominal) v(vref_half_nominal)
+ v(vref_full_high) v(vref_half_high)
.endc

.end
