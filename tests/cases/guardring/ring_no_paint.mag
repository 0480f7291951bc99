magic
tech sky130A
magscale 1 2
timestamp 1797888451
<< checkpaint >>
rect 0 0 2596 2038
<< properties >>
string snerra_ring_pair p 2.0 1.5 10.98 8.69
<< end >>
