v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nmos mirror in a p+ ring on VSS, pmos mirror in an n+ ring on VDD} -200 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN2 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP1 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP2 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_01v8 spiceprefix=X sa=0 sb=0 sd=0 nrd="'0.29 / W'" nrs="'0.29 / W'"}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=GN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=GN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=DN}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=GN}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 420 30 0 0 {name=l9 lab=GP}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=GP}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=VDD}
C {devices/lab_pin.sym} 620 30 0 0 {name=l13 lab=DP}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=GP}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=VDD}
C {devices/iopin.sym} -200 -180 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -160 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 -140 0 0 {name=p3 lab=GN}
C {devices/iopin.sym} -200 -120 0 0 {name=p4 lab=DN}
C {devices/iopin.sym} -200 -100 0 0 {name=p5 lab=GP}
C {devices/iopin.sym} -200 -80 0 0 {name=p6 lab=DP}
