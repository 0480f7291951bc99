v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {elements: D1 on x, D2 on d2, each deep n-well tied to its own p-well node
units of two 10 um fingers around one shared source} -100 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MD1 W=20 L=1 mult=3 nf=2 ad=5.8 as=2.9 pd=41.16 ps=20.58 spiceprefix=X sa=0 sb=0 sd=0 nrd=0.0145 nrs=0.0145 model=nfet_01v8}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l1 lab=x}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=x}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 lab=x}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MD2 W=20 L=1 mult=24 nf=2 ad=5.8 as=2.9 pd=41.16 ps=20.58 spiceprefix=X sa=0 sb=0 sd=0 nrd=0.0145 nrs=0.0145 model=nfet_01v8}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l5 lab=d2}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l6 lab=d2}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l8 lab=d2}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MDX W=20 L=1 mult=21 nf=2 ad=5.8 as=2.9 pd=41.16 ps=20.58 spiceprefix=X sa=0 sb=0 sd=0 nrd=0.0145 nrs=0.0145 model=nfet_01v8}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l9 lab=x}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l10 lab=x}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l11 lab=x}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l12 lab=x}
C {sky130_fd_pr/diode.sym} 600 -100 0 0 {name=DW1 model=model__parasitic__diode_ps2dn area=1212.69 perim=197.4 spiceprefix=X}
C {devices/lab_pin.sym} 600 -130 0 0 {name=l13 lab=x}
C {devices/lab_pin.sym} 600 -70 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/diode.sym} 800 -100 0 0 {name=DW2 model=model__parasitic__diode_ps2dn area=1212.69 perim=197.4 spiceprefix=X}
C {devices/lab_pin.sym} 800 -130 0 0 {name=l15 lab=d2}
C {devices/lab_pin.sym} 800 -70 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 -100 0 0 {name=R0[9:0] L=39.3 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -130 0 0 {name=l17 lab=y,r0_[1:9]}
C {devices/lab_pin.sym} 1000 -70 0 0 {name=l18 lab=r0_[1:9],r0t}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l19 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 -100 0 0 {name=R1[39:0] L=39.3 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -130 0 0 {name=l20 lab=x,r1_[1:39]}
C {devices/lab_pin.sym} 1200 -70 0 0 {name=l21 lab=r1_[1:39],VSS}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1400 -100 0 0 {name=R2[39:0] L=39.3 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -130 0 0 {name=l23 lab=y,r2_[1:39]}
C {devices/lab_pin.sym} 1400 -70 0 0 {name=l24 lab=r2_[1:39],VSS}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 -100 0 0 {name=R3[14:0] L=39.3 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -130 0 0 {name=l26 lab=VREF,r3_[1:14]}
C {devices/lab_pin.sym} 1600 -70 0 0 {name=l27 lab=r3_[1:14],VSS}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1800 -100 0 0 {name=RD[1:0] L=39.3 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -130 0 0 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 1800 -70 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 -100 0 0 {name=R0T[4:0] L=39.3 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -130 0 0 {name=l313 lab=r0t}
C {devices/lab_pin.sym} 2000 -70 0 0 {name=l314 lab=d2}
C {devices/lab_pin.sym} 1980 -100 0 0 {name=l315 lab=VSS}
T {mirrors with source resistors, M3 shares the source of M1} -100 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=M1 W=12 L=10 mult=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" spiceprefix=X sa=0 sb=0 sd=0 nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 20 330 0 0 {name=l32 lab=x}
C {devices/lab_pin.sym} -20 300 0 0 {name=l33 lab=vg}
C {devices/lab_pin.sym} 20 270 0 0 {name=l34 lab=s1}
C {devices/lab_pin.sym} 20 300 0 0 {name=l35 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 300 0 0 {name=M3 W=3 L=10 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" spiceprefix=X sa=0 sb=0 sd=0 nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 220 330 0 0 {name=l36 lab=x}
C {devices/lab_pin.sym} 180 300 0 0 {name=l37 lab=vg}
C {devices/lab_pin.sym} 220 270 0 0 {name=l38 lab=s1}
C {devices/lab_pin.sym} 220 300 0 0 {name=l39 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 300 0 0 {name=M2 W=12 L=10 mult=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" spiceprefix=X sa=0 sb=0 sd=0 nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 420 330 0 0 {name=l40 lab=y}
C {devices/lab_pin.sym} 380 300 0 0 {name=l41 lab=vg}
C {devices/lab_pin.sym} 420 270 0 0 {name=l42 lab=s2}
C {devices/lab_pin.sym} 420 300 0 0 {name=l43 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 300 0 0 {name=M4 W=12 L=10 mult=6 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" spiceprefix=X sa=0 sb=0 sd=0 nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 620 330 0 0 {name=l44 lab=VREF}
C {devices/lab_pin.sym} 580 300 0 0 {name=l45 lab=vg}
C {devices/lab_pin.sym} 620 270 0 0 {name=l46 lab=s4}
C {devices/lab_pin.sym} 620 300 0 0 {name=l47 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 300 0 0 {name=MI W=12 L=10 mult=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" spiceprefix=X sa=0 sb=0 sd=0 nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 820 330 0 0 {name=l48 lab=IREF}
C {devices/lab_pin.sym} 780 300 0 0 {name=l49 lab=vg}
C {devices/lab_pin.sym} 820 270 0 0 {name=l50 lab=si}
C {devices/lab_pin.sym} 820 300 0 0 {name=l51 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 300 0 0 {name=MDM W=12 L=10 mult=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" spiceprefix=X sa=0 sb=0 sd=0 nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l52 lab=VDD}
C {devices/lab_pin.sym} 980 300 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l55 lab=VDD}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 300 0 0 {name=RS1[15:0] L=39.3 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l56 lab=VDD,rs1_[1:15]}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l57 lab=rs1_[1:15],s1}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1400 300 0 0 {name=RS2[17:0] L=39.3 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 270 0 0 {name=l59 lab=VDD,rs2_[1:17]}
C {devices/lab_pin.sym} 1400 330 0 0 {name=l60 lab=rs2_[1:17],s2}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l61 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 300 0 0 {name=RS4[5:0] L=39.3 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 270 0 0 {name=l62 lab=VDD,rs4_[1:5]}
C {devices/lab_pin.sym} 1600 330 0 0 {name=l63 lab=rs4_[1:5],s4}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1800 300 0 0 {name=RSI[17:0] L=39.3 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 270 0 0 {name=l65 lab=VDD,rsi_[1:17]}
C {devices/lab_pin.sym} 1800 330 0 0 {name=l66 lab=rsi_[1:17],si}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l67 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 300 0 0 {name=CC W=15.66 L=15.66 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 270 0 0 {name=l68 lab=vg}
C {devices/lab_pin.sym} 2000 330 0 0 {name=l69 lab=VDD}
T {kick: MK pulls vg down until the sense device MS outruns the sink MB4 and k rises} -100 540 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 700 0 0 {name=MS W=3 L=10 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" spiceprefix=X sa=0 sb=0 sd=0 nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 20 730 0 0 {name=l70 lab=k}
C {devices/lab_pin.sym} -20 700 0 0 {name=l71 lab=vg}
C {devices/lab_pin.sym} 20 670 0 0 {name=l72 lab=VDD}
C {devices/lab_pin.sym} 20 700 0 0 {name=l73 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=MK W=1 L=20 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" spiceprefix=X sa=0 sb=0 sd=0 nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8}
C {devices/lab_pin.sym} 220 670 0 0 {name=l301 lab=vg}
C {devices/lab_pin.sym} 180 700 0 0 {name=l302 lab=kb}
C {devices/lab_pin.sym} 220 730 0 0 {name=l303 lab=VSS}
C {devices/lab_pin.sym} 220 700 0 0 {name=l304 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MKP W=0.42 L=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" spiceprefix=X sa=0 sb=0 sd=0 nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8}
C {devices/lab_pin.sym} 20 930 0 0 {name=l305 lab=kb}
C {devices/lab_pin.sym} -20 900 0 0 {name=l306 lab=k}
C {devices/lab_pin.sym} 20 870 0 0 {name=l307 lab=VDD}
C {devices/lab_pin.sym} 20 900 0 0 {name=l308 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=MKN W=0.42 L=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" spiceprefix=X sa=0 sb=0 sd=0 nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8}
C {devices/lab_pin.sym} 220 870 0 0 {name=l309 lab=kb}
C {devices/lab_pin.sym} 180 900 0 0 {name=l310 lab=k}
C {devices/lab_pin.sym} 220 930 0 0 {name=l311 lab=VSS}
C {devices/lab_pin.sym} 220 900 0 0 {name=l312 lab=VSS}
T {amplifier bias, vbn2 is a tap on the bias resistor} 400 540 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 700 0 0 {name=RB[45:0] L=39.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 670 0 0 {name=l78 lab=VDD,rb_[1:45]}
C {devices/lab_pin.sym} 400 730 0 0 {name=l79 lab=rb_[1:45],vbn2}
C {devices/lab_pin.sym} 380 700 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 700 0 0 {name=RV[10:0] L=39.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 670 0 0 {name=l81 lab=vbn2,rv_[1:10]}
C {devices/lab_pin.sym} 600 730 0 0 {name=l82 lab=rv_[1:10],nb}
C {devices/lab_pin.sym} 580 700 0 0 {name=l83 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=MB1 W=10 L=10 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" spiceprefix=X sa=0 sb=0 sd=0 nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8}
C {devices/lab_pin.sym} 820 670 0 0 {name=l84 lab=nb}
C {devices/lab_pin.sym} 780 700 0 0 {name=l85 lab=nb}
C {devices/lab_pin.sym} 820 730 0 0 {name=l86 lab=sb1}
C {devices/lab_pin.sym} 820 700 0 0 {name=l87 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 700 0 0 {name=MB2 W=10 L=10 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" spiceprefix=X sa=0 sb=0 sd=0 nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8}
C {devices/lab_pin.sym} 1020 670 0 0 {name=l88 lab=vbp1}
C {devices/lab_pin.sym} 980 700 0 0 {name=l89 lab=nb}
C {devices/lab_pin.sym} 1020 730 0 0 {name=l90 lab=sb2}
C {devices/lab_pin.sym} 1020 700 0 0 {name=l91 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=MB4 W=10 L=10 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" spiceprefix=X sa=0 sb=0 sd=0 nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l92 lab=k}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l93 lab=nb}
C {devices/lab_pin.sym} 1220 730 0 0 {name=l94 lab=sb4}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l95 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 700 0 0 {name=RSB1[9:0] L=39.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 670 0 0 {name=l96 lab=sb1,rsb1_[1:9]}
C {devices/lab_pin.sym} 1400 730 0 0 {name=l97 lab=rsb1_[1:9],VSS}
C {devices/lab_pin.sym} 1380 700 0 0 {name=l98 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 700 0 0 {name=RSB2[9:0] L=39.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 670 0 0 {name=l99 lab=sb2,rsb2_[1:9]}
C {devices/lab_pin.sym} 1600 730 0 0 {name=l100 lab=rsb2_[1:9],VSS}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l101 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 700 0 0 {name=RSB4[9:0] L=39.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 670 0 0 {name=l102 lab=sb4,rsb4_[1:9]}
C {devices/lab_pin.sym} 1800 730 0 0 {name=l103 lab=rsb4_[1:9],VSS}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 700 0 0 {name=MPB1 W=5 L=5 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" spiceprefix=X sa=0 sb=0 sd=0 nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8}
C {devices/lab_pin.sym} 2020 730 0 0 {name=l105 lab=vbp1}
C {devices/lab_pin.sym} 1980 700 0 0 {name=l106 lab=vbp1}
C {devices/lab_pin.sym} 2020 670 0 0 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 2020 700 0 0 {name=l108 lab=VDD}
T {folded cascode amplifier, output on vg} -100 940 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MT W=5 L=5 mult=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" spiceprefix=X sa=0 sb=0 sd=0 nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l109 lab=cs}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l110 lab=vbp1}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l112 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1100 0 0 {name=MPX W=25 L=5 mult=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" spiceprefix=X sa=0 sb=0 sd=0 nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l113 lab=fx}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l114 lab=x}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l115 lab=cs}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1100 0 0 {name=MPY W=25 L=5 mult=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" spiceprefix=X sa=0 sb=0 sd=0 nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 420 1130 0 0 {name=l117 lab=fy}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l118 lab=y}
C {devices/lab_pin.sym} 420 1070 0 0 {name=l119 lab=cs}
C {devices/lab_pin.sym} 420 1100 0 0 {name=l120 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1100 0 0 {name=MPD W=25 L=5 mult=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" spiceprefix=X sa=0 sb=0 sd=0 nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 620 1130 0 0 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l122 lab=VDD}
C {devices/lab_pin.sym} 620 1070 0 0 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 620 1100 0 0 {name=l124 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 1100 0 0 {name=MFX W=10 L=10 mult=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" spiceprefix=X sa=0 sb=0 sd=0 nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8}
C {devices/lab_pin.sym} 820 1070 0 0 {name=l125 lab=fx}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l126 lab=nb}
C {devices/lab_pin.sym} 820 1130 0 0 {name=l127 lab=sfx}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1100 0 0 {name=MFY W=10 L=10 mult=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" spiceprefix=X sa=0 sb=0 sd=0 nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8}
C {devices/lab_pin.sym} 1020 1070 0 0 {name=l129 lab=fy}
C {devices/lab_pin.sym} 980 1100 0 0 {name=l130 lab=nb}
C {devices/lab_pin.sym} 1020 1130 0 0 {name=l131 lab=sfy}
C {devices/lab_pin.sym} 1020 1100 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1100 0 0 {name=MCX W=10 L=10 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" spiceprefix=X sa=0 sb=0 sd=0 nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8}
C {devices/lab_pin.sym} 1220 1070 0 0 {name=l133 lab=vg}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l134 lab=vbn2}
C {devices/lab_pin.sym} 1220 1130 0 0 {name=l135 lab=fx}
C {devices/lab_pin.sym} 1220 1100 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1100 0 0 {name=MCY W=10 L=10 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" spiceprefix=X sa=0 sb=0 sd=0 nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8}
C {devices/lab_pin.sym} 1420 1070 0 0 {name=l137 lab=oy}
C {devices/lab_pin.sym} 1380 1100 0 0 {name=l138 lab=vbn2}
C {devices/lab_pin.sym} 1420 1130 0 0 {name=l139 lab=fy}
C {devices/lab_pin.sym} 1420 1100 0 0 {name=l140 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1100 0 0 {name=MLX W=10 L=10 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" spiceprefix=X sa=0 sb=0 sd=0 nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 1620 1130 0 0 {name=l141 lab=vg}
C {devices/lab_pin.sym} 1580 1100 0 0 {name=l142 lab=oy}
C {devices/lab_pin.sym} 1620 1070 0 0 {name=l143 lab=plx}
C {devices/lab_pin.sym} 1620 1100 0 0 {name=l144 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1100 0 0 {name=MLY W=10 L=10 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" spiceprefix=X sa=0 sb=0 sd=0 nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 1820 1130 0 0 {name=l145 lab=oy}
C {devices/lab_pin.sym} 1780 1100 0 0 {name=l146 lab=oy}
C {devices/lab_pin.sym} 1820 1070 0 0 {name=l147 lab=ply}
C {devices/lab_pin.sym} 1820 1100 0 0 {name=l148 lab=VDD}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 1100 0 0 {name=RSFX[9:0] L=39.3 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 1070 0 0 {name=l149 lab=sfx,rsfx_[1:9]}
C {devices/lab_pin.sym} 2000 1130 0 0 {name=l150 lab=rsfx_[1:9],VSS}
C {devices/lab_pin.sym} 1980 1100 0 0 {name=l151 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2200 1100 0 0 {name=RSFY[9:0] L=39.3 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 1070 0 0 {name=l152 lab=sfy,rsfy_[1:9]}
C {devices/lab_pin.sym} 2200 1130 0 0 {name=l153 lab=rsfy_[1:9],VSS}
C {devices/lab_pin.sym} 2180 1100 0 0 {name=l154 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2400 1100 0 0 {name=RLX[20:0] L=39.3 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 1070 0 0 {name=l155 lab=VDD,rlx_[1:20]}
C {devices/lab_pin.sym} 2400 1130 0 0 {name=l156 lab=rlx_[1:20],plx}
C {devices/lab_pin.sym} 2380 1100 0 0 {name=l157 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2600 1100 0 0 {name=RLY[20:0] L=39.3 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2600 1070 0 0 {name=l158 lab=VDD,rly_[1:20]}
C {devices/lab_pin.sym} 2600 1130 0 0 {name=l159 lab=rly_[1:20],ply}
C {devices/lab_pin.sym} 2580 1100 0 0 {name=l160 lab=VSS}
C {devices/iopin.sym} -300 -260 0 0 {name=p161 lab=VDD}
C {devices/iopin.sym} -300 -240 0 0 {name=p162 lab=VSS}
C {devices/iopin.sym} -300 -220 0 0 {name=p163 lab=VREF}
C {devices/iopin.sym} -300 -200 0 0 {name=p164 lab=IREF}
