* offset: NEECA output offset current before trim
*==============================================================================
* offset.sp                   output offset and CM spread, one mismatch sample
*==============================================================================
* A ramp from zero, no .op (a failed operating point would silently become a
* transient one). offset_pct is the differential output current over its last
* 2 us against I_B/4, the full-scale tone; cm_max_mv is the largest |CM(X) - vx|
* of the three poles at the end. Each mismatch sample is one run. The poles are
* drawn, so I_B is read on the rail's S1 replica, which carries one I_B at the
* same vc and V_T.
.include cells/neeca_int_end.sp
.include cells/neeca_int_mid.sp
.include cells/neeca.sp

.param code=128
.include benches/ramp.inc

.save v(outp) v(outn) v(xdut.vc) @m.xdut.xrail.xrp.msky130_fd_pr__pfet_01v8_lvt[id]
+ v(xdut.vx) v(inp) v(inn) v(xdut.x2p) v(xdut.x2n) v(xdut.x3p) v(xdut.x3n)

.control
set num_threads=1
tran 20n 20u 0 20n uic
let iout = (v(outp) - v(outn)) / 2k
let ibv = abs(@m.xdut.xrail.xrp.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran iout_avg avg iout from=18u to=20u
meas tran ib_end find ibv at=19.98u
meas tran vc_end find v(xdut.vc) at=19.98u
let cm1 = (v(inp) + v(inn)) / 2 - v(xdut.vx)
let cm2 = (v(xdut.x2p) + v(xdut.x2n)) / 2 - v(xdut.vx)
let cm3 = (v(xdut.x3p) + v(xdut.x3n)) / 2 - v(xdut.vx)
meas tran dcm1 find cm1 at=19.98u
meas tran dcm2 find cm2 at=19.98u
meas tran dcm3 find cm3 at=19.98u
let cm_max_mv = 1e3 * max(abs(dcm1), max(abs(dcm2), abs(dcm3)))
let offset_pct = 100 * iout_avg / (ib_end / 4)
let iout_na = iout_avg * 1e9
let ib_ua = ib_end * 1e6
print offset_pct iout_na ib_ua vc_end cm_max_mv
.endc
.end
