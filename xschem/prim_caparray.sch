v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {C1 and C2 of four units each in a checkerboard, inside one ring of sixteen shorted dummy units} -200 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=15.66 L=15.66 MF=4 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C2 model=cap_mim_m3_1 W=15.66 L=15.66 MF=4 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=CD model=cap_mim_m3_1 W=15.66 L=15.66 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=C1}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=B1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l3 lab=C2}
C {devices/lab_pin.sym} 200 30 0 0 {name=l4 lab=B2}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 400 30 0 0 {name=l6 lab=VSS}
C {devices/iopin.sym} -200 -160 0 0 {name=p1 lab=C1}
C {devices/iopin.sym} -200 -140 0 0 {name=p2 lab=B1}
C {devices/iopin.sym} -200 -120 0 0 {name=p3 lab=C2}
C {devices/iopin.sym} -200 -100 0 0 {name=p4 lab=B2}
C {devices/iopin.sym} -200 -80 0 0 {name=p5 lab=VSS}
