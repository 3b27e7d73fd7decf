* tune_startup: tuning generator from a supply and iref ramp
*==============================================================================
* tune_startup.sp                 tuning generator start-up, one code
*==============================================================================
.include hdr.spice
.param code=255
.include tune_common.inc

Vdd vdd 0 pwl(0 0 1u {vdd})
Iref 0 iref pwl(0 0 1u 10u)
Vb0 vb0 0 pwl(0 0 1u {b0*vdd})
Vb1 vb1 0 pwl(0 0 1u {b1*vdd})
Vb2 vb2 0 pwl(0 0 1u {b2*vdd})
Vb3 vb3 0 pwl(0 0 1u {b3*vdd})
Vb4 vb4 0 pwl(0 0 1u {b4*vdd})
Vb5 vb5 0 pwl(0 0 1u {b5*vdd})
Vb6 vb6 0 pwl(0 0 1u {b6*vdd})
Vb7 vb7 0 pwl(0 0 1u {b7*vdd})

.save v(vc) v(xtune.xa) v(xtune.xb) v(xtune.y) i(vdac) i(vddt)
.control
set num_threads=1
tran 10n 40u 0 20n uic
let vxa=v(xtune.xa)
let vxb=v(xtune.xb)
let vy=v(xtune.y)
let idc=i(vdac)
wrdata startup.dat v(vc) vxa vxb vy idc
.endc
.end
