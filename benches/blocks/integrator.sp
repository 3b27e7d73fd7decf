* integrator: excess phase of one end pole at the 6 MHz edge
*==============================================================================
* integrator.sp                  end-pole excess phase, one code a run
*==============================================================================
* Pole 1 with vc, vx and vr from the DAC, tuning generator and rail. A differential
* AC current drives X, and the O1 outputs go into a source held at vx, whose
* current is i_out. integrator.py fits H(0) / (1 + j w tau) at 100 kHz and prints
* the excess phase of H = i_out / i_in at 6 MHz.
.include hdr.spice
.include ../../cells/neeca_cmfb.sp
.include ../../cells/neeca_dac.sp
.include ../../cells/neeca_tune.sp
.include ../../cells/neeca_rail.sp
.include ../../cells/neeca_int_end.sp
.param code=153
.param b0={floor(code/1)%2}  b1={floor(code/2)%2}  b2={floor(code/4)%2}  b3={floor(code/8)%2}
.param b4={floor(code/16)%2} b5={floor(code/32)%2} b6={floor(code/64)%2} b7={floor(code/128)%2}

*---- supply, reference and bits ----------------------------------------------
VDD   vdd  0    {vdd}
IREF  0    iref 10u
RREF  iref 0    10meg
VB0   b0   0    {b0*vdd}
VB1   b1   0    {b1*vdd}
VB2   b2   0    {b2*vdd}
VB3   b3   0    {b3*vdd}
VB4   b4   0    {b4*vdd}
VB5   b5   0    {b5*vdd}
VB6   b6   0    {b6*vdd}
VB7   b7   0    {b7*vdd}
XDAC  iref b0 b1 b2 b3 b4 b5 b6 b7 idac irail vdd 0 neeca_dac
XTUNE iref idac vc vc vx vr vdd 0 neeca_tune
XRAIL iref irail vc rg rg vr vdd 0 neeca_rail

*---- pole under test ---------------------------------------------------------
XP1   xp   xn   op   on   sp   sn   vc 0 vx cm cm iref vr vdd 0 neeca_int_end
IIN   xn   xp   dc 0 ac 1
EVX   vxb  0    vx 0 1
VOP   op   vxb  dc 0
VON   on   vxb  dc 0

.control
set num_threads=1
ac lin 1 100k 100k
let h = (i(vop) - i(von)) / 2
let re0 = real(h)
let im0 = imag(h)
print re0 im0
ac lin 1 6meg 6meg
let h = (i(vop) - i(von)) / 2
let re1 = real(h)
let im1 = imag(h)
print re1 im1
.endc
.end
