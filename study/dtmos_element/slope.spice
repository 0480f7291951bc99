dtmos unit operating point at 0.11 uA and 27 C
.include models.spice
.option reltol=1e-6 vntol=1e-9 abstol=1e-15
.temp 27

ibias 0 e 0.11u
xunit e e 0 e sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1

.control
op
let v = v(e)
let id = @m.xunit.msky130_fd_pr__nfet_01v8[id]
let gm = @m.xunit.msky130_fd_pr__nfet_01v8[gm]
let gmbs = @m.xunit.msky130_fd_pr__nfet_01v8[gmbs]
let gds = @m.xunit.msky130_fd_pr__nfet_01v8[gds]
let ibs = @m.xunit.msky130_fd_pr__nfet_01v8[ibs]
let gbs = @m.xunit.msky130_fd_pr__nfet_01v8[gbs]
let vth = @m.xunit.msky130_fd_pr__nfet_01v8[vth]
let vgsteff = @m.xunit.msky130_fd_pr__nfet_01v8[vgsteff]
set wr_singlescale
set wr_vecnames
wrdata slope.txt v id gm gmbs gds ibs gbs vth vgsteff
.endc

.end
