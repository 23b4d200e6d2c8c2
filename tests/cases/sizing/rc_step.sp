* RC step: the bench's .meas statements against a hand calculation, RC ln 2 and RC ln 4 (tests/test_sizing.py).
* An ideal source steps 0 -> 1.2 V at 1 ns and back at 3 ns (1 ps edges) into R = 10 kOhm and C = 10 fF:
* RC = 100 ps, so the 50 % delay is RC ln 2 = 69.3 ps and the 20-80 % slew is RC ln 4 = 138.6 ps.
vin in 0 pwl(0 0 1n 0 1.001n 1.2 3n 1.2 3.001n 0)
r1 in out 10k
c1 out 0 10f

@MEASURES@
.control
set num_threads=1
tran @TSTEP@ 5n 0 @TSTEP@
let npts = length(time)
print npts
quit
.endc
.end
