* tiny deck, no output
*==============================================================================
* tiny_silent.sp                                deck that writes no output file
*==============================================================================
V1 in 0 dc 1
R1 in 0 1k

.control
set num_threads=1
op
print v(in)
.endc
.end
