v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input offset of prim_ccpair: the gate difference that balances the drain currents} -300 -300 0 0 0.3 0.3 {}
C {prim_ccpair.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -100 0 0 0 {name=l1 lab=G1}
C {devices/lab_pin.sym} -100 20 0 0 {name=l2 lab=G2}
C {devices/lab_pin.sym} -100 40 0 0 {name=l3 lab=D1}
C {devices/lab_pin.sym} -100 60 0 0 {name=l4 lab=D2}
C {devices/lab_pin.sym} -100 80 0 0 {name=l5 lab=S}
C {devices/vsource.sym} 200 0 0 0 {name=Vdd value=\{vdd\}}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l6 lab=VDD}
C {devices/gnd.sym} 200 30 0 0 {name=l7 lab=GND}
C {devices/isource.sym} 300 0 0 0 {name=Itail value=2u}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l8 lab=VDD}
C {devices/lab_pin.sym} 300 30 0 0 {name=l9 lab=S}
C {devices/vsource.sym} 400 0 0 0 {name=Vcm value=0.5}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l10 lab=G1}
C {devices/gnd.sym} 400 30 0 0 {name=l11 lab=GND}
C {devices/vsource.sym} 500 0 0 0 {name=Vdiff value=0}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l12 lab=G2}
C {devices/lab_pin.sym} 500 30 0 0 {name=l13 lab=G1}
C {devices/vsource.sym} 600 0 0 0 {name=Vd1 value=0.4}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l14 lab=D1}
C {devices/gnd.sym} 600 30 0 0 {name=l15 lab=GND}
C {devices/vsource.sym} 700 0 0 0 {name=Vd2 value=0.4}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l16 lab=D2}
C {devices/gnd.sym} 700 30 0 0 {name=l17 lab=GND}
C {devices/code_shown.sym} -300 150 0 0 {name=control only_toplevel=false value="
.control
dc Vdiff -20m 20m 0.05m
let balance = i(Vd1) - i(Vd2)
meas dc vos_v find v(G2) when balance=0
let vos = (vos_v - v(G1)[0]) * 1000
echo vos_mv = $&vos
.endc
"}
