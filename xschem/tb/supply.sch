v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {supply current, headroom of the amplifier and the mirrors, and gm/Id of M1 and M2 at the corner's supply} -400 -300 0 0 0.3 0.3 {}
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
op
let idd = -i(Vdd) * 1e6
echo idd_ua = $&idd
echo vg_v = $&v(xdut.vg)
let tail = abs(@m.xdut.xmt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmt.msky130_fd_pr__pfet_01v8[vdsat])
echo tail_margin_v = $&tail
let pair_x = abs(@m.xdut.xmpx.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmpx.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let pair_y = abs(@m.xdut.xmpy.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmpy.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let pair = min(pair_x, pair_y)
echo pair_margin_v = $&pair
let sink_x = @m.xdut.xmfx.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmfx.msky130_fd_pr__nfet_01v8[vdsat]
let sink_y = @m.xdut.xmfy.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmfy.msky130_fd_pr__nfet_01v8[vdsat]
let sink = min(sink_x, sink_y)
echo sink_margin_v = $&sink
let cascode_x = @m.xdut.xmcx.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmcx.msky130_fd_pr__nfet_01v8[vdsat]
let cascode_y = @m.xdut.xmcy.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmcy.msky130_fd_pr__nfet_01v8[vdsat]
let cascode = min(cascode_x, cascode_y)
echo cascode_margin_v = $&cascode
let load = abs(@m.xdut.xmlx.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmlx.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let output = min(load, cascode_x)
echo output_margin_v = $&output
let mirror4 = abs(@m.xdut.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo m4_margin_v = $&mirror4
let gm_id_m1 = @m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[gm] / abs(@m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[id])
let gm_id_m2 = @m.xdut.xm2.msky130_fd_pr__pfet_01v8_lvt[gm] / abs(@m.xdut.xm2.msky130_fd_pr__pfet_01v8_lvt[id])
echo gm_id_m1 = $&gm_id_m1
echo gm_id_m2 = $&gm_id_m2
let drop_m1 = v(VDD) - v(xdut.s1)
let drop_m2 = v(VDD) - v(xdut.s2)
let gm_id_eff_m1 = 1 / (1 / gm_id_m1 + drop_m1)
let gm_id_eff_m2 = 1 / (1 / gm_id_m2 + drop_m2)
echo gm_id_eff_m1 = $&gm_id_eff_m1
echo gm_id_eff_m2 = $&gm_id_eff_m2
let offset = (v(xdut.x) - v(xdut.y)) * 1e6
echo offset_uv = $&offset
dc Vdd 1.62 1.98 0.36
let swing = (v(xdut.x) - v(xdut.y)) * 1e6
let change = swing[1] - swing[0]
echo offset_change_uv = $&change
.endc"}
