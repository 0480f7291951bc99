D1 written as one nf = 2, mult = 3 instance and as six single fingers
.include models.spice

xone one one 0 one sky130_fd_pr__nfet_01v8 L=1 W=20 nf=2 ad=5.8 as=2.9 pd=41.16 ps=20.58 mult=3 m=3
xsix1 six six 0 six sky130_fd_pr__nfet_01v8 L=1 W=10 ad=2.9 as=1.45 pd=20.58 ps=10.29
xsix2 six six 0 six sky130_fd_pr__nfet_01v8 L=1 W=10 ad=2.9 as=1.45 pd=20.58 ps=10.29
xsix3 six six 0 six sky130_fd_pr__nfet_01v8 L=1 W=10 ad=2.9 as=1.45 pd=20.58 ps=10.29
xsix4 six six 0 six sky130_fd_pr__nfet_01v8 L=1 W=10 ad=2.9 as=1.45 pd=20.58 ps=10.29
xsix5 six six 0 six sky130_fd_pr__nfet_01v8 L=1 W=10 ad=2.9 as=1.45 pd=20.58 ps=10.29
xsix6 six six 0 six sky130_fd_pr__nfet_01v8 L=1 W=10 ad=2.9 as=1.45 pd=20.58 ps=10.29
ione 0 one 469.04n
isix 0 six 469.04n

.control
set wr_singlescale
set wr_vecnames
option temp=27
op
let one_mv = v(one) * 1000
let six_mv = v(six) * 1000
wrdata fingers.txt one_mv six_mv
.endc
.end
