v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Each capacitor is driven at its top plate with every other pin at AC ground, so the extracted wiring counts.
The top plates sit at the supply, which the MIM model does not depend on.} -100 -280 0 0 0.3 0.3 {}
C {prim_caparray.sym} 400 -100 0 0 {name=x1}
C {prim_caparray.sym} 400 200 0 0 {name=x2}
C {devices/vsource.sym} 100 -70 0 0 {name=V1 value="dc \{vdd\} ac 1"}
C {devices/vsource.sym} 100 230 0 0 {name=V2 value="dc \{vdd\} ac 1"}
C {devices/lab_pin.sym} 100 -100 0 0 {name=l1 lab=top1}
C {devices/gnd.sym} 100 -40 0 0 {name=l2 lab=0}
C {devices/lab_pin.sym} 100 200 0 0 {name=l3 lab=top2}
C {devices/gnd.sym} 100 260 0 0 {name=l4 lab=0}
C {devices/lab_pin.sym} 300 -100 0 0 {name=l5 lab=top1}
C {devices/lab_pin.sym} 300 -80 0 0 {name=l6 lab=0}
C {devices/lab_pin.sym} 300 -60 0 0 {name=l7 lab=0}
C {devices/lab_pin.sym} 300 -40 0 0 {name=l8 lab=0}
C {devices/lab_pin.sym} 300 -20 0 0 {name=l9 lab=0}
C {devices/lab_pin.sym} 300 200 0 0 {name=l10 lab=0}
C {devices/lab_pin.sym} 300 220 0 0 {name=l11 lab=0}
C {devices/lab_pin.sym} 300 240 0 0 {name=l12 lab=top2}
C {devices/lab_pin.sym} 300 260 0 0 {name=l13 lab=0}
C {devices/lab_pin.sym} 300 280 0 0 {name=l14 lab=0}
C {devices/code_shown.sym} 600 -200 0 0 {name=s1 only_toplevel=false value="
.control
ac lin 1 100k 100k
let c1 = mag(i(V1)) / (2 * pi * 100e3)
let c2 = mag(i(V2)) / (2 * pi * 100e3)
let c1_ff = c1 * 1e15
let c2_ff = c2 * 1e15
let ratio_err_pct = (c1 / c2 - 1) * 100
echo c1_ff = $&c1_ff
echo c2_ff = $&c2_ff
echo ratio_err_pct = $&ratio_err_pct
.endc
"}
