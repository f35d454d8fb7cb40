* Crovane model check: the bench resonator ringing alone, at the loop benches' time step

* The transient's own frequency error shows here, so the loop's pull can be taken against it
xres drive sense 0 resonator kick=30
rdrive drive 0 1
rsense sense 0 1

.control
set num_threads=1
save v(xres.m1)
tran 5n 100u 0 10n
set wr_singlescale
set wr_vecnames
wrdata ring.dat v(xres.m1)
.endc
.end
