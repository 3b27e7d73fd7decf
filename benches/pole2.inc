*==============================================================================
* pole2.inc                     pole 2 residual conductance fixture
*==============================================================================
* Included by benches/pole2.py after `.param code`. Poles 1 and 3 drive X2 as in
* the filter while their own X nodes are held at AC ground (1 F), so the
* differential admittance of X2 at 1 kHz is pole 2's own; the same reading at X1
* (X2 held) gives g/2 of pole 1's S1.

*---- tuning, rail and bits ---------------------------------------------------
VSUP  vdd  0    {vdd}
IREF  0    iref 10u
RREF  iref 0    10meg
VB0   b0   0    {vdd*(floor(code/1)-2*floor(code/2))}
VB1   b1   0    {vdd*(floor(code/2)-2*floor(code/4))}
VB2   b2   0    {vdd*(floor(code/4)-2*floor(code/8))}
VB3   b3   0    {vdd*(floor(code/8)-2*floor(code/16))}
VB4   b4   0    {vdd*(floor(code/16)-2*floor(code/32))}
VB5   b5   0    {vdd*(floor(code/32)-2*floor(code/64))}
VB6   b6   0    {vdd*(floor(code/64)-2*floor(code/128))}
VB7   b7   0    {vdd*(floor(code/128)-2*floor(code/256))}
XDAC  iref b0 b1 b2 b3 b4 b5 b6 b7 idac irail vdd 0 neeca_dac
XTUNE iref idac vc vc vx vr vdd 0 neeca_tune
XRAIL iref irail vc rg rg vr vdd 0 neeca_rail

*---- pole 2 and its neighbours, wired as in neeca.sp -------------------------
XP2   x2p  x2n  x1p  x1n  x3n  x3p  vc    vx cm2 cm2 iref vr vdd 0 neeca_int_mid
XP1   x1p  x1n  x2n  x2p  sp1p sp1n vc  0 vx cm1 cm1 iref vr vdd 0 neeca_int_end
XP3   x3p  x3n  x2p  x2n  sp3p sp3n vc vc vx cm3 cm3 iref vr vdd 0 neeca_int_end

*---- drive and holds ---------------------------------------------------------
IX2   x2n  x2p  dc 0 ac 1
IX1   x1n  x1p  dc 0 ac 0
CG1P  x1p  0    1
CG1N  x1n  0    1
CG3P  x3p  0    1
CG3N  x3n  0    1
CG2P  x2p  0    1e-15
CG2N  x2n  0    1e-15

.control
set num_threads=1
ac lin 1 1k 1k
let y2 = real(1/(v(x2p) - v(x2n)))
alter ix2 ac = 0
alter ix1 ac = 1
alter cg1p = 1e-15
alter cg1n = 1e-15
alter cg2p = 1
alter cg2n = 1
ac lin 1 1k 1k
let y1 = real(1/(v(x1p) - v(x1n)))
let resid_pct = 100 * ac1.y2 / y1
let g_ms = 2 * y1 * 1e3
print resid_pct g_ms
.endc
