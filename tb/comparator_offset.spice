comparator trip points, offset, delay, recovery and idle current

vsupply vdd 0 pwl(0 0 20u {vdd})

* IBIAS_H sits at zero drain-source voltage, since the hold-off is not part of this bench.
xref biasp bias biash vdd 0 reference
vbiash vdd biash 0

* other load of the reference, input parked
xcompp inp_park outp biasp vdd 0 comparator
rpark inp_park 0 10k

.include tb/comparator_trip.inc
.end
