v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VREF from -40 to 125 C, written for the box-method check} -400 -300 0 0 0.3 0.3 {}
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
C {devices/code_shown.sym} -400 200 0 0 {name=control only_toplevel=false value="
.control
dc temp -40 125 5
wrdata tempco.txt v(VREF)
.endc"}
