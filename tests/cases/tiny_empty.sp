* tiny deck, empty output
*==============================================================================
* tiny_empty.sp                           deck that leaves an empty output file
*==============================================================================
V1 in 0 dc 1
R1 in 0 1k

.control
set num_threads=1
op
shell touch out.dat
.endc
.end
