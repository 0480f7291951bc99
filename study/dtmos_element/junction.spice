ps2dn deep n-well junction, area and perimeter parts apart
.include models.spice
.option reltol=1e-6 vntol=1e-9 abstol=1e-15

* the default gmin of 1e-12 would add 0.4 pA to each diode, more than the
* whole junction leaks below 60 C
.option gmin=1e-21

* reverse biased by 0.4 V, near the element voltage
vareaside area_anode 0 -0.4
xarea area_anode 0 sky130_fd_pr__model__parasitic__diode_ps2dn area=1000 perim=1e-6
vperimside perim_anode 0 -0.4
xperim perim_anode 0 sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-6 perim=1000

.control
set wr_singlescale
set wr_vecnames
set appendwrite
foreach temperature -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 27 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125
  option temp=$temperature
  op
  let temperature = $temperature
  let per_area = -@d.xarea.dsky130_fd_pr__model__parasitic__diode_ps2dn[id] / 1000
  let per_perim = -@d.xperim.dsky130_fd_pr__model__parasitic__diode_ps2dn[id] / 1000
  wrdata junction.txt temperature per_area per_perim
  unset wr_vecnames
end
.endc

.end
