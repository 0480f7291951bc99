v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DTMOS elements: D1 of 3 units on X, D2 of 24 on D2, 21 dummies on X
units of two 10 um fingers around one shared source
one ps2dn diode for each drawn deep n-well, left out of the LVS netlist} -200 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MD1 mult=3 W=20 L=1 nf=2 ad=5.8 as=2.9 pd=41.16 ps=20.58 spiceprefix=X sa=0 sb=0 sd=0 nrd=0.0145 nrs=0.0145 model=nfet_01v8}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MD2 mult=24 W=20 L=1 nf=2 ad=5.8 as=2.9 pd=41.16 ps=20.58 spiceprefix=X sa=0 sb=0 sd=0 nrd=0.0145 nrs=0.0145 model=nfet_01v8}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=D2}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=D2}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=D2}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MDX mult=21 W=20 L=1 nf=2 ad=5.8 as=2.9 pd=41.16 ps=20.58 spiceprefix=X sa=0 sb=0 sd=0 nrd=0.0145 nrs=0.0145 model=nfet_01v8}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=X}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=X}
C {sky130_fd_pr/diode.sym} 600 0 0 0 {name=DW1 model=model__parasitic__diode_ps2dn area=606.345 perim=98.7 spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l13 lab=D2}
C {devices/lab_pin.sym} 600 30 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/diode.sym} 700 0 0 0 {name=DW2 model=model__parasitic__diode_ps2dn area=606.345 perim=98.7 spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l15 lab=X}
C {devices/lab_pin.sym} 700 30 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/diode.sym} 800 0 0 0 {name=DW3 model=model__parasitic__diode_ps2dn area=606.345 perim=98.7 spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l17 lab=X}
C {devices/lab_pin.sym} 800 30 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/diode.sym} 900 0 0 0 {name=DW4 model=model__parasitic__diode_ps2dn area=606.345 perim=98.7 spiceprefix=X lvs_ignore=open}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l19 lab=D2}
C {devices/lab_pin.sym} 900 30 0 0 {name=l20 lab=VSS}
C {devices/iopin.sym} -200 -180 0 0 {name=p1 lab=X}
C {devices/iopin.sym} -200 -160 0 0 {name=p2 lab=D2}
C {devices/iopin.sym} -200 -140 0 0 {name=p3 lab=VSS}
