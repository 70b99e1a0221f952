comparator alone, biased through a kit resistor

vsupply vdd 0 pwl(0 0 20u {vdd})

* about 100 nA into the bias diode at 1.8 V, as from the reference
xrbias bias 0 0 sky130_fd_pr__res_high_po_0p35 L=14000 mult=1 m=1

.include tb/comparator_trip.inc
.end
