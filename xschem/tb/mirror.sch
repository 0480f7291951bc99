v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {systematic output error of prim_mirror with every drain at the same voltage and the gate servoed to the input current (xdut), and with a diode-connected input (xdiode)} -300 -300 0 0 0.3 0.3 {}
C {prim_mirror.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -100 0 0 0 {name=l1 lab=G}
C {devices/lab_pin.sym} -100 20 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -100 40 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} -100 60 0 0 {name=l4 lab=VDD}
C {devices/lab_pin.sym} -100 80 0 0 {name=l5 lab=D1}
C {devices/lab_pin.sym} -100 100 0 0 {name=l6 lab=D2}
C {devices/lab_pin.sym} -100 120 0 0 {name=l7 lab=D4}
C {devices/lab_pin.sym} -100 140 0 0 {name=l8 lab=VDD}
C {devices/vsource.sym} 300 0 0 0 {name=Vdd value=\{vdd\}}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l20 lab=VDD}
C {devices/gnd.sym} 300 30 0 0 {name=l21 lab=GND}
C {devices/vsource.sym} 400 0 0 0 {name=Vx value=0.4}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l22 lab=VX}
C {devices/gnd.sym} 400 30 0 0 {name=l23 lab=GND}
C {devices/vsource.sym} 500 -100 0 0 {name=Vm1 value=0}
C {devices/lab_pin.sym} 500 -130 0 0 {name=l34 lab=D1}
C {devices/lab_pin.sym} 500 -70 0 0 {name=l35 lab=IN}
C {devices/isource.sym} 500 0 0 0 {name=Iin value=0.75u}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l24 lab=IN}
C {devices/gnd.sym} 500 30 0 0 {name=l25 lab=GND}
C {devices/vcvs.sym} 640 0 0 0 {name=Eservo value=1e4}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l26 lab=G}
C {devices/gnd.sym} 640 30 0 0 {name=l27 lab=GND}
C {devices/lab_pin.sym} 600 -20 0 0 {name=l28 lab=D1}
C {devices/lab_pin.sym} 600 20 0 0 {name=l29 lab=VX}
C {devices/vsource.sym} 750 0 0 0 {name=Vm2 value=0}
C {devices/lab_pin.sym} 750 -30 0 0 {name=l30 lab=D2}
C {devices/lab_pin.sym} 750 30 0 0 {name=l31 lab=VX}
C {devices/vsource.sym} 850 0 0 0 {name=Vm4 value=0}
C {devices/lab_pin.sym} 850 -30 0 0 {name=l32 lab=D4}
C {devices/lab_pin.sym} 850 30 0 0 {name=l33 lab=VX}
C {prim_mirror.sym} 0 400 0 0 {name=xdiode}
C {devices/lab_pin.sym} -100 400 0 0 {name=l50 lab=GD}
C {devices/lab_pin.sym} -100 420 0 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} -100 440 0 0 {name=l52 lab=VDD}
C {devices/lab_pin.sym} -100 460 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} -100 480 0 0 {name=l54 lab=GD}
C {devices/lab_pin.sym} -100 500 0 0 {name=l55 lab=E2}
C {devices/lab_pin.sym} -100 520 0 0 {name=l56 lab=E4}
C {devices/lab_pin.sym} -100 540 0 0 {name=l57 lab=VDD}
C {devices/isource.sym} 500 400 0 0 {name=Idiode value=0.75u}
C {devices/lab_pin.sym} 500 370 0 0 {name=l60 lab=GD}
C {devices/gnd.sym} 500 430 0 0 {name=l61 lab=GND}
C {devices/vsource.sym} 750 400 0 0 {name=Vd2 value=0}
C {devices/lab_pin.sym} 750 370 0 0 {name=l62 lab=E2}
C {devices/lab_pin.sym} 750 430 0 0 {name=l63 lab=VX}
C {devices/vsource.sym} 850 400 0 0 {name=Vd4 value=0}
C {devices/lab_pin.sym} 850 370 0 0 {name=l64 lab=E4}
C {devices/lab_pin.sym} 850 430 0 0 {name=l65 lab=VX}
C {devices/code_shown.sym} -300 650 0 0 {name=control only_toplevel=false value="
.control
op
let unit = i(Vm1)
let error2 = (i(Vm2) / unit - 1) * 100
let error4 = (i(Vm4) / (4 * unit) - 1) * 100
let worst = error2
if abs(error4) > abs(error2)
  let worst = error4
end
echo error2_pct = $&error2
echo error4_pct = $&error4
echo ratio_err_pct = $&worst
let diode2 = (i(Vd2) / 0.75e-6 - 1) * 100
let diode4 = (i(Vd4) / 3e-6 - 1) * 100
echo diode2_pct = $&diode2
echo diode4_pct = $&diode4
.endc
"}
