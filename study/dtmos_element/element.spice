dtmos unit i-v, gate, drain and body at the terminal, source at ground
.include models.spice
.option reltol=1e-6 vntol=1e-9 abstol=1e-15

* unshared contacted diffusion of 0.29 um on each side
vdrive drive 0 0
vwide drive wide 0
xwide wide wide 0 wide sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1
vnarrow drive narrow 0
xnarrow narrow narrow 0 narrow sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1

* two fingers of w = 10 um around one shared source, drains outside
vshared drive shared 0
xshared shared shared 0 shared sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=2.9 pd=41.16 ps=20.58 mult=1

.control
set wr_singlescale
set wr_vecnames
set appendwrite
foreach temperature -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 27 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125
  option temp=$temperature
  dc vdrive 0 0.8 0.001
  let wide = i(vwide)
  let narrow = i(vnarrow)
  let shared = i(vshared)
  let temperature = 0 * v(drive) + $temperature
  wrdata element.txt temperature wide narrow shared
  unset wr_vecnames
end
.endc

.end
