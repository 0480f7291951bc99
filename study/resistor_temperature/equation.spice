the xhigh_po body coefficient on a plain resistor and on one with a voltage term
.include models.spice

* the kit's own xhigh_po body model, copied from the combined library
.model bodytc r tc1={-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2=2.7e-6 tnom=25

vplain plain 0 0.1
rplain plain 0 bodytc r=100k

* the voltage term moves the value by 1e-10 at most, but it turns the
* resistor into one whose r is an equation, as in the kit's xhigh_po body
vequation equation 0 0.1
requation equation 0 bodytc r={100k*(1+1e-9*abs(v(equation)))}

.control
set num_threads=1
dc temp -40 125 1

let r_plain = 0.1 / -i(vplain)
let r_equation = 0.1 / -i(vequation)

set wr_singlescale
set wr_vecnames
wrdata equation.txt r_plain r_equation
.endc

.end
