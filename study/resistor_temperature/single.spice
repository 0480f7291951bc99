single resistors of every type from -40 to 125 C
.include models.spice

* poly resistors, w = 0.69 um and l = 10 um, 0.1 V across
vxhigh_top xhigh_top 0 0.1
vxhigh_low xhigh_low 0 0
xxhigh xhigh_top xhigh_low 0 sky130_fd_pr__res_xhigh_po w=0.69 l=10 mult=1

vhigh_top high_top 0 0.1
vhigh_low high_low 0 0
xhigh high_top high_low 0 sky130_fd_pr__res_high_po w=0.69 l=10 mult=1

vpoly_top poly_top 0 0.1
vpoly_low poly_low 0 0
xpoly poly_top poly_low sky130_fd_pr__res_generic_po w=0.69 l=10 mult=1

* diffusion resistors, w = 1 um and l = 20 um, 0.1 V across at 0.5 V
vpdiff_top pdiff_top 0 0.6
vpdiff_low pdiff_low 0 0.5
vnwell nwell 0 1.8
xpdiff pdiff_top pdiff_low nwell sky130_fd_pr__res_generic_pd w=1 l=20 mult=1

vndiff_top ndiff_top 0 0.6
vndiff_low ndiff_low 0 0.5
xndiff ndiff_top ndiff_low 0 sky130_fd_pr__res_generic_nd w=1 l=20 mult=1

* the terminal currents of the diffusion resistors are a few percent off and
* do not balance, likely through the rs = 9e-10 of the kit's junction diodes,
* so the current is read in the body resistor
.save all @r.xpdiff.r0[i] @r.xndiff.r0[i]

.control
set num_threads=1
dc temp -40 125 1

let xhigh_po = 0.1 / i(vxhigh_low)
let high_po = 0.1 / i(vhigh_low)
let generic_po = 0.1 / i(vpoly_low)
let generic_pd = 0.1 / @r.xpdiff.r0[i]
let generic_nd = 0.1 / @r.xndiff.r0[i]

* both ends of a poly resistor carry the same current
let poly_spread = vecmax(abs(i(vxhigh_top) + i(vxhigh_low)) / i(vxhigh_low))
let poly_spread = max(poly_spread, vecmax(abs(i(vhigh_top) + i(vhigh_low)) / i(vhigh_low)))
let poly_spread = max(poly_spread, vecmax(abs(i(vpoly_top) + i(vpoly_low)) / i(vpoly_low)))
echo "poly_end_spread = $&poly_spread"

* terminal current against body current of the diffusion resistors
let diffusion_error = vecmax(abs(i(vpdiff_low) / @r.xpdiff.r0[i] - 1))
let diffusion_error = max(diffusion_error, vecmax(abs(i(vndiff_low) / @r.xndiff.r0[i] - 1)))
echo "diffusion_terminal_error = $&diffusion_error"

set wr_singlescale
set wr_vecnames
wrdata single.txt xhigh_po high_po generic_po generic_pd generic_nd
.endc

.end
