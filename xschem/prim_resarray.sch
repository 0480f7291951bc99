v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {resistor array of the bandgap, high_po units of w = 0.69 um, l = 39.3 um in series, one shorted dummy at each row end} -200 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 0 0 0 {name=R0[9:0] L=39.3 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 0 0 0 {name=R1[40:0] L=39.3 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 0 0 0 {name=R2[40:0] L=39.3 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 0 0 0 {name=R3[9:0] L=39.3 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 0 0 0 {name=RDUM[1:0] L=39.3 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=R0P,r0_[1:9]}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=r0_[1:9],R0M}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l4 lab=R1P,r1_[1:40]}
C {devices/lab_pin.sym} 200 30 0 0 {name=l5 lab=r1_[1:40],R1M}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l7 lab=R2P,r2_[1:40]}
C {devices/lab_pin.sym} 400 30 0 0 {name=l8 lab=r2_[1:40],R2M}
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l10 lab=R3P,r3_[1:9]}
C {devices/lab_pin.sym} 600 30 0 0 {name=l11 lab=r3_[1:9],R3M}
C {devices/lab_pin.sym} 580 0 0 0 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 800 30 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 780 0 0 0 {name=l15 lab=VSS}
C {devices/iopin.sym} -200 -180 0 0 {name=p1 lab=R0P}
C {devices/iopin.sym} -200 -160 0 0 {name=p2 lab=R0M}
C {devices/iopin.sym} -200 -140 0 0 {name=p3 lab=R1P}
C {devices/iopin.sym} -200 -120 0 0 {name=p4 lab=R1M}
C {devices/iopin.sym} -200 -100 0 0 {name=p5 lab=R2P}
C {devices/iopin.sym} -200 -80 0 0 {name=p6 lab=R2M}
C {devices/iopin.sym} -200 -60 0 0 {name=p7 lab=R3P}
C {devices/iopin.sym} -200 -40 0 0 {name=p8 lab=R3M}
C {devices/iopin.sym} -200 -20 0 0 {name=p9 lab=VSS}
