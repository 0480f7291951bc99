* written by tests/cases/junctions/generate.tcl
* tiny, extracted by Magic
.subckt tiny A G VSS
X0 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.0618 ps=0.71 w=0.42 l=0.15
X1 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.0609 ps=0.71 w=0.42 l=0.15
Cw0 A VSS 1.2e-15
.ends tiny
