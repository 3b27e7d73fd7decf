* tiny deck, unknown subcircuit
*==============================================================================
* tiny_unknown_cell.sp                          deck with an unknown subcircuit
*==============================================================================
V1 in 0 dc 1
X1 in 0 nosuch

.control
set num_threads=1
op
wrdata out.dat v(in)
.endc
.end
