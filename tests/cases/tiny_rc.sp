* tiny RC step
*==============================================================================
* tiny_rc.sp                                         RC step written to out.dat
*==============================================================================
V1 in 0 pwl(0 0 1n 1)
R1 in out 1k         $ RC = 1 us
C1 out 0 1n

.control
set num_threads=1
tran 2n 10u
wrdata out.dat v(out)
meas tran vend find v(out) at=5u
.endc
.end
