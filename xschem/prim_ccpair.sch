v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {common-centroid pair, ABBA over BAAB, one dummy finger at each row end} -200 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=25 L=5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_01v8_lvt spiceprefix=X sa=0 sb=0 sd=0 nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M2 W=25 L=5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_01v8_lvt spiceprefix=X sa=0 sb=0 sd=0 nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MD W=25 L=5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_01v8_lvt spiceprefix=X sa=0 sb=0 sd=0 nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=D1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=G1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=S}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=S}
C {devices/lab_pin.sym} 220 30 0 0 {name=l5 lab=D2}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=G2}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l7 lab=S}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=S}
C {devices/lab_pin.sym} 420 30 0 0 {name=l9 lab=S}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=S}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l11 lab=S}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=S}
C {devices/iopin.sym} -200 -160 0 0 {name=p1 lab=G1}
C {devices/iopin.sym} -200 -140 0 0 {name=p2 lab=G2}
C {devices/iopin.sym} -200 -120 0 0 {name=p3 lab=D1}
C {devices/iopin.sym} -200 -100 0 0 {name=p4 lab=D2}
C {devices/iopin.sym} -200 -80 0 0 {name=p5 lab=S}
