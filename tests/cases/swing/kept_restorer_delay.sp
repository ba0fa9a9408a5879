* kept_restorer: A to Y at half the supply, driven and loaded as the swing bench's walk over one input
* Written by hand; header.spice and cells.spice are put beside it by the test
.include "header.spice"
.include "cells.spice"

vsupply vdd 0 3.3

* A rises at 6 ns and falls at 12 ns behind evt_inv_1
vsource source 0 pwl(0 3.3 6n 3.3 6.1n 0 12n 0 12.1n 3.3)
xdrive source a vdd 0 evt_inv_1

xdut a y vdd 0 kept_restorer
xload1 y load1 vdd 0 evt_inv_1
xload2 y load2 vdd 0 evt_inv_1
xload3 y load3 vdd 0 evt_inv_1
xload4 y load4 vdd 0 evt_inv_1

* The characteriser's tolerances
.options method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15
.tran 0.2n 18n
.meas tran fall_delay trig v(a) val=1.65 rise=1 targ v(y) val=1.65 fall=1
.meas tran rise_delay trig v(a) val=1.65 fall=1 targ v(y) val=1.65 rise=1
.end
