v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ratio error of the resistor array: 1 uA from the supply through each group, the resistance from its voltage} -400 -300 0 0 0.3 0.3 {}
C {prim_resarray.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -100 0 0 0 {name=l1 lab=R0P}
C {devices/lab_pin.sym} -100 20 0 0 {name=l2 lab=GND}
C {devices/lab_pin.sym} -100 40 0 0 {name=l3 lab=R1P}
C {devices/lab_pin.sym} -100 60 0 0 {name=l4 lab=GND}
C {devices/lab_pin.sym} -100 80 0 0 {name=l5 lab=R2P}
C {devices/lab_pin.sym} -100 100 0 0 {name=l6 lab=GND}
C {devices/lab_pin.sym} -100 120 0 0 {name=l7 lab=R3P}
C {devices/lab_pin.sym} -100 140 0 0 {name=l8 lab=GND}
C {devices/lab_pin.sym} -100 160 0 0 {name=l9 lab=GND}
C {devices/isource.sym} -400 0 0 0 {name=I0 value=1u}
C {devices/lab_pin.sym} -400 -30 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} -400 30 0 0 {name=l11 lab=R0P}
C {devices/isource.sym} -320 0 0 0 {name=I1 value=1u}
C {devices/lab_pin.sym} -320 -30 0 0 {name=l12 lab=VDD}
C {devices/lab_pin.sym} -320 30 0 0 {name=l13 lab=R1P}
C {devices/isource.sym} -240 0 0 0 {name=I2 value=1u}
C {devices/lab_pin.sym} -240 -30 0 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} -240 30 0 0 {name=l15 lab=R2P}
C {devices/isource.sym} -160 0 0 0 {name=I3 value=1u}
C {devices/lab_pin.sym} -160 -30 0 0 {name=l16 lab=VDD}
C {devices/lab_pin.sym} -160 30 0 0 {name=l17 lab=R3P}
C {devices/vsource.sym} -480 0 0 0 {name=Vdd value=\{vdd\}}
C {devices/lab_pin.sym} -480 -30 0 0 {name=l18 lab=VDD}
C {devices/gnd.sym} -480 30 0 0 {name=l19 lab=GND}
C {devices/code_shown.sym} 200 -250 0 0 {name=s1 only_toplevel=false
value=".control
op
* designed unit counts of R0, R1, R2 and R3
let n0 = 10
let n1 = 41
let n2 = 41
let n3 = 10
let r0 = v(R0P) / 1e-6
let r1 = v(R1P) / 1e-6
let r2 = v(R2P) / 1e-6
let r3 = v(R3P) / 1e-6
let e10 = 100 * ((r1 / r0) / (n1 / n0) - 1)
let e20 = 100 * ((r2 / r0) / (n2 / n0) - 1)
let e30 = 100 * ((r3 / r0) / (n3 / n0) - 1)
let e21 = 100 * ((r2 / r1) / (n2 / n1) - 1)
let ratio_err_pct = e10
if abs(e20) > abs(ratio_err_pct)
  let ratio_err_pct = e20
end
if abs(e30) > abs(ratio_err_pct)
  let ratio_err_pct = e30
end
if abs(e21) > abs(ratio_err_pct)
  let ratio_err_pct = e21
end
echo r0_ohm = $&r0
echo r1_ohm = $&r1
echo r2_ohm = $&r2
echo r3_ohm = $&r3
print ratio_err_pct
.endc
"}
