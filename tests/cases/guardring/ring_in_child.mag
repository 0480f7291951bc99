magic
tech sky130A
timestamp 1797888451
<< checkpaint >>
rect 1370 370 3928 2649
use ring_child  ring_child_0
timestamp 0
transform 1 0 2000 0 1 1000
box 0 0 1298 1019
<< properties >>
string snerra_ring_pair p 22.0 11.5 30.98 18.69
<< end >>
