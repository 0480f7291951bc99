element voltages of one unit at the d1 density and at 1/n of it
.include models.spice
.option reltol=1e-6 vntol=1e-9 abstol=1e-15

* node w<w>_<i>_n<n> is a unit of width w at i uA / n, d1 for n = 1
iw20_0p05_n1 0 w20_0p05_n1 0.05u
xw20_0p05_n1 w20_0p05_n1 w20_0p05_n1 0 w20_0p05_n1 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1
iw20_0p05_n6 0 w20_0p05_n6 {0.05u/6}
xw20_0p05_n6 w20_0p05_n6 w20_0p05_n6 0 w20_0p05_n6 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1
iw20_0p05_n8 0 w20_0p05_n8 {0.05u/8}
xw20_0p05_n8 w20_0p05_n8 w20_0p05_n8 0 w20_0p05_n8 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1
iw20_0p05_n12 0 w20_0p05_n12 {0.05u/12}
xw20_0p05_n12 w20_0p05_n12 w20_0p05_n12 0 w20_0p05_n12 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1
iw20_0p0825_n1 0 w20_0p0825_n1 0.0825u
xw20_0p0825_n1 w20_0p0825_n1 w20_0p0825_n1 0 w20_0p0825_n1 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1
iw20_0p0825_n6 0 w20_0p0825_n6 {0.0825u/6}
xw20_0p0825_n6 w20_0p0825_n6 w20_0p0825_n6 0 w20_0p0825_n6 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1
iw20_0p0825_n8 0 w20_0p0825_n8 {0.0825u/8}
xw20_0p0825_n8 w20_0p0825_n8 w20_0p0825_n8 0 w20_0p0825_n8 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1
iw20_0p0825_n12 0 w20_0p0825_n12 {0.0825u/12}
xw20_0p0825_n12 w20_0p0825_n12 w20_0p0825_n12 0 w20_0p0825_n12 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1
iw20_0p11_n1 0 w20_0p11_n1 0.11u
xw20_0p11_n1 w20_0p11_n1 w20_0p11_n1 0 w20_0p11_n1 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1
iw20_0p11_n6 0 w20_0p11_n6 {0.11u/6}
xw20_0p11_n6 w20_0p11_n6 w20_0p11_n6 0 w20_0p11_n6 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1
iw20_0p11_n8 0 w20_0p11_n8 {0.11u/8}
xw20_0p11_n8 w20_0p11_n8 w20_0p11_n8 0 w20_0p11_n8 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1
iw20_0p11_n12 0 w20_0p11_n12 {0.11u/12}
xw20_0p11_n12 w20_0p11_n12 w20_0p11_n12 0 w20_0p11_n12 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1
iw20_0p165_n1 0 w20_0p165_n1 0.165u
xw20_0p165_n1 w20_0p165_n1 w20_0p165_n1 0 w20_0p165_n1 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1
iw20_0p165_n6 0 w20_0p165_n6 {0.165u/6}
xw20_0p165_n6 w20_0p165_n6 w20_0p165_n6 0 w20_0p165_n6 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1
iw20_0p165_n8 0 w20_0p165_n8 {0.165u/8}
xw20_0p165_n8 w20_0p165_n8 w20_0p165_n8 0 w20_0p165_n8 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1
iw20_0p165_n12 0 w20_0p165_n12 {0.165u/12}
xw20_0p165_n12 w20_0p165_n12 w20_0p165_n12 0 w20_0p165_n12 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1
iw20_0p2_n1 0 w20_0p2_n1 0.2u
xw20_0p2_n1 w20_0p2_n1 w20_0p2_n1 0 w20_0p2_n1 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1
iw20_0p2_n6 0 w20_0p2_n6 {0.2u/6}
xw20_0p2_n6 w20_0p2_n6 w20_0p2_n6 0 w20_0p2_n6 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1
iw20_0p2_n8 0 w20_0p2_n8 {0.2u/8}
xw20_0p2_n8 w20_0p2_n8 w20_0p2_n8 0 w20_0p2_n8 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1
iw20_0p2_n12 0 w20_0p2_n12 {0.2u/12}
xw20_0p2_n12 w20_0p2_n12 w20_0p2_n12 0 w20_0p2_n12 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1
iw10_0p055_n1 0 w10_0p055_n1 0.055u
xw10_0p055_n1 w10_0p055_n1 w10_0p055_n1 0 w10_0p055_n1 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1
iw10_0p055_n6 0 w10_0p055_n6 {0.055u/6}
xw10_0p055_n6 w10_0p055_n6 w10_0p055_n6 0 w10_0p055_n6 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1
iw10_0p055_n8 0 w10_0p055_n8 {0.055u/8}
xw10_0p055_n8 w10_0p055_n8 w10_0p055_n8 0 w10_0p055_n8 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1
iw10_0p055_n12 0 w10_0p055_n12 {0.055u/12}
xw10_0p055_n12 w10_0p055_n12 w10_0p055_n12 0 w10_0p055_n12 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1
iw10_0p11_n1 0 w10_0p11_n1 0.11u
xw10_0p11_n1 w10_0p11_n1 w10_0p11_n1 0 w10_0p11_n1 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1
iw10_0p11_n6 0 w10_0p11_n6 {0.11u/6}
xw10_0p11_n6 w10_0p11_n6 w10_0p11_n6 0 w10_0p11_n6 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1
iw10_0p11_n8 0 w10_0p11_n8 {0.11u/8}
xw10_0p11_n8 w10_0p11_n8 w10_0p11_n8 0 w10_0p11_n8 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1
iw10_0p11_n12 0 w10_0p11_n12 {0.11u/12}
xw10_0p11_n12 w10_0p11_n12 w10_0p11_n12 0 w10_0p11_n12 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1
* node s20_<i>_n<n> is a shared-source unit of two fingers of w = 10 um
is20_0p11_n1 0 s20_0p11_n1 0.11u
xs20_0p11_n1 s20_0p11_n1 s20_0p11_n1 0 s20_0p11_n1 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=2.9 pd=41.16 ps=20.58 mult=1
is20_0p11_n6 0 s20_0p11_n6 {0.11u/6}
xs20_0p11_n6 s20_0p11_n6 s20_0p11_n6 0 s20_0p11_n6 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=2.9 pd=41.16 ps=20.58 mult=1
is20_0p11_n8 0 s20_0p11_n8 {0.11u/8}
xs20_0p11_n8 s20_0p11_n8 s20_0p11_n8 0 s20_0p11_n8 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=2.9 pd=41.16 ps=20.58 mult=1
is20_0p11_n12 0 s20_0p11_n12 {0.11u/12}
xs20_0p11_n12 s20_0p11_n12 s20_0p11_n12 0 s20_0p11_n12 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=2.9 pd=41.16 ps=20.58 mult=1

.control
set wr_singlescale
set wr_vecnames
set appendwrite
foreach temperature -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 27 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125
  option temp=$temperature
  op
  let temperature = $temperature
  wrdata difference.txt temperature v(w20_0p05_n1) v(w20_0p05_n6) v(w20_0p05_n8) v(w20_0p05_n12) v(w20_0p0825_n1) v(w20_0p0825_n6) v(w20_0p0825_n8) v(w20_0p0825_n12) v(w20_0p11_n1) v(w20_0p11_n6) v(w20_0p11_n8) v(w20_0p11_n12) v(w20_0p165_n1) v(w20_0p165_n6) v(w20_0p165_n8) v(w20_0p165_n12) v(w20_0p2_n1) v(w20_0p2_n6) v(w20_0p2_n8) v(w20_0p2_n12) v(w10_0p055_n1) v(w10_0p055_n6) v(w10_0p055_n8) v(w10_0p055_n12) v(w10_0p11_n1) v(w10_0p11_n6) v(w10_0p11_n8) v(w10_0p11_n12) v(s20_0p11_n1) v(s20_0p11_n6) v(s20_0p11_n8) v(s20_0p11_n12)
  unset wr_vecnames
end
.endc

.end
