v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {loop gain at vg from the node impedance with the loop closed (xdut) and with X and Y held at AC ground (xheld), Blackman} -400 -300 0 0 0.3 0.3 {}
C {bandgap.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -100 0 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -100 20 0 0 {name=l2 lab=GND}
C {devices/lab_pin.sym} -100 40 0 0 {name=l3 lab=VREF}
C {devices/lab_pin.sym} -100 60 0 0 {name=l4 lab=IREF}
C {devices/vsource.sym} 200 0 0 0 {name=Vdd value=\{vdd\}}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 200 30 0 0 {name=l6 lab=GND}
C {devices/capa.sym} 300 0 0 0 {name=Cload value=1p}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l7 lab=VREF}
C {devices/lab_pin.sym} 300 30 0 0 {name=l8 lab=GND}
C {devices/vsource.sym} 400 0 0 0 {name=Viref value=0.6}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l9 lab=IREF}
C {devices/lab_pin.sym} 400 30 0 0 {name=l10 lab=GND}
C {bandgap.sym} 0 400 0 0 {name=xheld}
C {devices/lab_pin.sym} -100 400 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} -100 420 0 0 {name=l12 lab=GND}
C {devices/lab_pin.sym} -100 440 0 0 {name=l13 lab=VREF2}
C {devices/lab_pin.sym} -100 460 0 0 {name=l14 lab=IREF2}
C {devices/capa.sym} 300 400 0 0 {name=Cload2 value=1p}
C {devices/lab_pin.sym} 300 370 0 0 {name=l15 lab=VREF2}
C {devices/lab_pin.sym} 300 430 0 0 {name=l16 lab=GND}
C {devices/vsource.sym} 400 400 0 0 {name=Viref2 value=0.6}
C {devices/lab_pin.sym} 400 370 0 0 {name=l17 lab=IREF2}
C {devices/lab_pin.sym} 400 430 0 0 {name=l18 lab=GND}
C {devices/capa.sym} 600 400 0 0 {name=Cx value=1}
C {devices/lab_pin.sym} 600 370 0 0 {name=l19 lab=xheld.x}
C {devices/lab_pin.sym} 600 430 0 0 {name=l20 lab=GND}
C {devices/capa.sym} 700 400 0 0 {name=Cy value=1}
C {devices/lab_pin.sym} 700 370 0 0 {name=l21 lab=xheld.y}
C {devices/lab_pin.sym} 700 430 0 0 {name=l22 lab=GND}
C {devices/isource.sym} 600 0 0 0 {name=Iclosed value="dc 0 ac 1"}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l23 lab=GND}
C {devices/lab_pin.sym} 600 30 0 0 {name=l24 lab=xdut.vg}
C {devices/isource.sym} 800 400 0 0 {name=Iheld value="dc 0 ac 1"}
C {devices/lab_pin.sym} 800 370 0 0 {name=l25 lab=GND}
C {devices/lab_pin.sym} 800 430 0 0 {name=l26 lab=xheld.vg}
C {devices/code_shown.sym} -400 200 0 0 {name=control only_toplevel=false value="
.control
ac dec 20 1 1e8
let ratio = v(xheld.vg) / v(xdut.vg) - 1
let magnitude = abs(ratio)
let phase = 180 / pi * cph(ratio)
meas ac fc_hz when magnitude = 1 fall = 1
meas ac phase_c find phase when magnitude = 1 fall = 1
let dc_gain = db(magnitude[0])
echo dc_gain_db = $&dc_gain
let pm = 180 + phase_c
echo pm_deg = $&pm
.endc"}
