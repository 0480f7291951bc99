v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {D1 to D2 difference voltage of prim_dtmos at the element currents of the bandgap schematic
(tt, 1.8 V, from tclsh study/dtmos_element/extracted.tcl currents: D1 409.87, 469.04, 530.07 nA and D2 303.19, 364.82, 431.95 nA at -40, 27 and 125 C)} -300 -300 0 0 0.3 0.3 {}
C {prim_dtmos.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -100 0 0 0 {name=l1 lab=x}
C {devices/lab_pin.sym} -100 20 0 0 {name=l2 lab=d2}
C {devices/lab_pin.sym} -100 40 0 0 {name=l3 lab=GND}
C {devices/isource.sym} 300 0 0 0 {name=Id1 value=0.469u}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l4 lab=GND}
C {devices/lab_pin.sym} 300 30 0 0 {name=l5 lab=x}
C {devices/isource.sym} 400 0 0 0 {name=Id2 value=0.3648u}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l6 lab=GND}
C {devices/lab_pin.sym} 400 30 0 0 {name=l7 lab=d2}
C {devices/vsource.sym} 500 0 0 0 {name=Vdd value=\{vdd\}}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l8 lab=VDD}
C {devices/gnd.sym} 500 30 0 0 {name=l9 lab=GND}
C {devices/code_shown.sym} -300 200 0 0 {name=control only_toplevel=false value="
.control
option temp=-40
alter id1 = 409.87n
alter id2 = 303.19n
op
let dv = (v(x) - v(d2)) * 1000
let vx = v(x) * 1000
echo dv_m40_mv = $&dv
echo vx_m40_mv = $&vx
option temp=27
alter id1 = 469.04n
alter id2 = 364.82n
op
let dv = (v(x) - v(d2)) * 1000
let vx = v(x) * 1000
echo dv_27_mv = $&dv
echo vx_27_mv = $&vx
option temp=125
alter id1 = 530.07n
alter id2 = 431.95n
op
let dv = (v(x) - v(d2)) * 1000
let vx = v(x) * 1000
echo dv_125_mv = $&dv
echo vx_125_mv = $&vx
.endc
"}
