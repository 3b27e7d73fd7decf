* offset: NEECA output offset current before trim
*==============================================================================
* offset.sp                   output offset and CM spread, one mismatch sample
*==============================================================================
* A ramp from zero, no .op (a failed operating point would silently become a
* transient one). offset_pct is the differential output current over its last
* 2 us against I_B/4, the full-scale tone; cm_max_mv is the largest |CM(X) - vx|
* of the three poles at the end. Each mismatch sample is one run.
.include cells/neeca_int_end.sp
.include cells/neeca_int_mid.sp
.include cells/neeca.sp

.param code=128
* the code's bits, b0 the LSB
.param b0={floor(code/1)%2} b1={floor(code/2)%2} b2={floor(code/4)%2} b3={floor(code/8)%2}
.param b4={floor(code/16)%2} b5={floor(code/32)%2} b6={floor(code/64)%2} b7={floor(code/128)%2}

*---- bench environment, ramped from zero -------------------------------------
VSUP vsup 0 pwl(0 0 1u {vdd})
RSUP vsup vdd 0.5
IREF 0 iref pwl(0 0 1u 10u)
RREF iref 0 10meg
VB0 bs0 0 pwl(0 0 1u {b0*vdd})
RB0 bs0 b0 1k
VB1 bs1 0 pwl(0 0 1u {b1*vdd})
RB1 bs1 b1 1k
VB2 bs2 0 pwl(0 0 1u {b2*vdd})
RB2 bs2 b2 1k
VB3 bs3 0 pwl(0 0 1u {b3*vdd})
RB3 bs3 b3 1k
VB4 bs4 0 pwl(0 0 1u {b4*vdd})
RB4 bs4 b4 1k
VB5 bs5 0 pwl(0 0 1u {b5*vdd})
RB5 bs5 b5 1k
VB6 bs6 0 pwl(0 0 1u {b6*vdd})
RB6 bs6 b6 1k
VB7 bs7 0 pwl(0 0 1u {b7*vdd})
RB7 bs7 b7 1k
RMIX inp inn 100k
CMIXP inp 0 1p
CMIXN inn 0 1p
VMID vmid 0 pwl(0 0 1u {vdd/2})
RLP outp vmid 1k
RLN outn vmid 1k
CLP outp 0 1p
CLN outn 0 1p

XDUT inp inn outp outn iref b0 b1 b2 b3 b4 b5 b6 b7 vdd 0 neeca

.save v(outp) v(outn) v(xdut.vc) @m.xdut.xp2.xs1pp.msky130_fd_pr__pfet_01v8_lvt[id]
+ v(xdut.vx) v(inp) v(inn) v(xdut.x2p) v(xdut.x2n) v(xdut.x3p) v(xdut.x3n)

.control
set num_threads=1
tran 20n 20u 0 20n uic
let iout = (v(outp) - v(outn)) / 2k
let ibv = abs(@m.xdut.xp2.xs1pp.msky130_fd_pr__pfet_01v8_lvt[id])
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
