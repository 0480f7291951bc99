v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VDD ramps from 0 V with no initial conditions, VREF written for the settling check against its operating point, found first with vg pulled down and released} -400 -300 0 0 0.3 0.3 {}
C {bandgap.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -100 0 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -100 20 0 0 {name=l2 lab=GND}
C {devices/lab_pin.sym} -100 40 0 0 {name=l3 lab=VREF}
C {devices/lab_pin.sym} -100 60 0 0 {name=l4 lab=IREF}
C {devices/vsource.sym} 200 0 0 0 {name=Vdd value="DC \{vdd\} PWL(0 0 \{ramp\} \{vdd\})"}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 200 30 0 0 {name=l6 lab=GND}
C {devices/capa.sym} 300 0 0 0 {name=Cload value=1p}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l7 lab=VREF}
C {devices/lab_pin.sym} 300 30 0 0 {name=l8 lab=GND}
C {devices/vsource.sym} 400 0 0 0 {name=Viref value=0.6}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l9 lab=IREF}
C {devices/lab_pin.sym} 400 30 0 0 {name=l10 lab=GND}
C {devices/isource.sym} 500 0 0 0 {name=Iforce value=0}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l11 lab=xdut.vg}
C {devices/lab_pin.sym} 500 30 0 0 {name=l12 lab=GND}
C {devices/vsource.sym} 600 0 0 0 {name=Vramp value=\{ramp\}}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l13 lab=ramp}
C {devices/lab_pin.sym} 600 30 0 0 {name=l14 lab=GND}
C {devices/code_shown.sym} -400 200 0 0 {name=control only_toplevel=false value="
.control
set wr_singlescale
set wr_vecnames

* target with the loop forced on: 5 uA out of vg, released in steps
dc Iforce 5u 0 -0.25u
let last = length(v(VREF)) - 1
let target = v(VREF)[last]
echo vref_target_v = $&target
set target = \\"$&target\\"
let stop = v(ramp)[0] + 50u
let step = stop / 5000
set stop = \\"$&stop\\"
set step = \\"$&step\\"

tran $step $stop
let vref_target = 0 * v(VREF) + $target
wrdata startup.txt v(VDD) v(VREF) vref_target
.endc"}
