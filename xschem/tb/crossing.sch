v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {loop broken at vg, which is forced and swept from VDD to 0 V over 1000 s, slow enough to stand for a DC sweep, V(X) - V(Y) against the branch current (the IREF copy of M2) at every 5 C and at 27 C, written for the crossing check} -400 -300 0 0 0.3 0.3 {}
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
C {devices/vsource.sym} 500 0 0 0 {name=Vvg value="PWL(0 \{vdd\} 1000 0)"}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l11 lab=xdut.vg}
C {devices/lab_pin.sym} 500 30 0 0 {name=l12 lab=GND}
C {devices/code_shown.sym} -400 200 0 0 {name=control only_toplevel=false value="
.control
set appendwrite
set wr_singlescale
set wr_vecnames
foreach celsius -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 27 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125 
  option temp=$celsius
  tran 1 1000 0 1.1
  let separation = v(xdut.x) - v(xdut.y)
  let branch = i(Viref)
  let celsius = 0 * separation + $celsius
  wrdata crossing.txt celsius branch separation
  destroy
end
.endc"}
