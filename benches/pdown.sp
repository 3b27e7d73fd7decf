* pdown: NEECA supply current at code 0 (power-down)
*==============================================================================
* pdown.sp                         supply current at code 0
*==============================================================================
.include cells/neeca_int_end.sp
.include cells/neeca_int_mid.sp
.include cells/neeca.sp

.param code=0
.include benches/ramp.inc

.save v(vdd) i(vsup) v(xdut.vc) v(xdut.vr)

.control
set num_threads=1
tran 20n 30u 0 20n uic

*---- figures over the last 5 us ----------------------------------------------
* The supply current is the one through VSUP; iref's 10 uA comes from its own source.
let idd_ua = -1e6 * i(vsup)
meas tran idd_code0_ua avg idd_ua from=25u to=30u
meas tran vc_code0 avg v(xdut.vc) from=25u to=30u
meas tran vr_code0 avg v(xdut.vr) from=25u to=30u

*---- a measure that failed fails the run -------------------------------------
let ran = idd_code0_ua + vc_code0 + vr_code0
if length(ran) > 0
  echo "pdown: figures measured"
else
  quit 1
end
.endc
.end
