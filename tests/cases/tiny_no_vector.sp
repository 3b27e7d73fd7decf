* tiny deck, missing device
*==============================================================================
* tiny_no_vector.sp                           deck that probes a missing device
*==============================================================================
V1 in 0 dc 1
R1 in 0 1k

.control
set num_threads=1
op
let ir = @r9[i]
wrdata out.dat ir
.endc
.end
