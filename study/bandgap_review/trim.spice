VREF over temperature at the trim points of R1 and the R0T bank
.include models.spice
.include bandgap_r1_40_bank_0.cir
.include bandgap_r1_40_bank_4.cir
.include bandgap_r1_40_bank_5.cir
.include bandgap_r1_40_bank_6.cir
.include bandgap_r1_39_bank_0.cir
.include bandgap_r1_39_bank_20.cir
.include bandgap_r1_39_bank_40.cir
.option reltol=1e-6

Vdd VDD GND {vdd}

x40_0 VDD GND vref_40_0 iref_40_0 bandgap_r1_40_bank_0
C40_0 vref_40_0 GND 1p
V40_0 iref_40_0 GND 0.6

x40_4 VDD GND vref_40_4 iref_40_4 bandgap_r1_40_bank_4
C40_4 vref_40_4 GND 1p
V40_4 iref_40_4 GND 0.6

x40_5 VDD GND vref_40_5 iref_40_5 bandgap_r1_40_bank_5
C40_5 vref_40_5 GND 1p
V40_5 iref_40_5 GND 0.6

x40_6 VDD GND vref_40_6 iref_40_6 bandgap_r1_40_bank_6
C40_6 vref_40_6 GND 1p
V40_6 iref_40_6 GND 0.6

x39_0 VDD GND vref_39_0 iref_39_0 bandgap_r1_39_bank_0
C39_0 vref_39_0 GND 1p
V39_0 iref_39_0 GND 0.6

x39_20 VDD GND vref_39_20 iref_39_20 bandgap_r1_39_bank_20
C39_20 vref_39_20 GND 1p
V39_20 iref_39_20 GND 0.6

x39_40 VDD GND vref_39_40 iref_39_40 bandgap_r1_39_bank_40
C39_40 vref_39_40 GND 1p
V39_40 iref_39_40 GND 0.6

.control
dc temp -40 125 5
set wr_singlescale
set wr_vecnames
wrdata trim.txt v(vref_40_0) v(vref_40_4) v(vref_40_5) v(vref_40_6) v(vref_39_0) v(vref_39_20) v(vref_39_40)
.endc

.end
