*==============================================================================
* tune_common.inc              tuning block fixture: DAC, tune, rail
*==============================================================================
* neeca_dac, neeca_tune and neeca_rail as wired in the top, 3 pF of triode gates on
* vc, 10 uA into iref (Norton, 10 MOhm) and bits through 1 kOhm. A fourth S1
* stack on vr and vc is read by .ac. Vdac and Vddt are the fixture's ammeters.
* Needs .param code and the sources vdd, iref and vb0..vb7.
.include ../../cells/neeca_dac.sp
.include ../../cells/neeca_tune.sp
.include ../../cells/neeca_rail.sp

.param b0={floor(code/1)%2}  b1={floor(code/2)%2}  b2={floor(code/4)%2}  b3={floor(code/8)%2}
.param b4={floor(code/16)%2} b5={floor(code/32)%2} b6={floor(code/64)%2} b7={floor(code/128)%2}

*---- bits and reference ------------------------------------------------------
Rref  iref 0    10meg
Rb0   vb0  b0   1k
Rb1   vb1  b1   1k
Rb2   vb2  b2   1k
Rb3   vb3  b3   1k
Rb4   vb4  b4   1k
Rb5   vb5  b5   1k
Rb6   vb6  b6   1k
Rb7   vb7  b7   1k

*---- blocks ------------------------------------------------------------------
Vddd  vddd vdd  0
XDAC  iref b0 b1 b2 b3 b4 b5 b6 b7 idacd irail vddd 0 neeca_dac
Vdac  idac idacd 0
Vddt  vddt vdd  0
XTUNE iref idac vc vc vx vr vddt 0 neeca_tune
XRAIL iref irail vc rg rg vr vdd 0 neeca_rail
Cvc   vc   0    3p

*---- a fourth S1 stack, read by .ac ------------------------------------------
XP3   x3   x3   vr   vr  sky130_fd_pr__pfet_01v8_lvt w=170 l=1   ad=49.3  as=49.3  pd=340.58 ps=340.58
XN3   x3   x3   s3   0   sky130_fd_pr__nfet_01v8_lvt w=30  l=0.8 ad=8.7   as=8.7   pd=60.58  ps=60.58
XT3   s3   vc   0    0   sky130_fd_pr__nfet_01v8_lvt w=7.2 l=1.8 ad=2.088 as=2.088 pd=14.98  ps=14.98
XTT3  s3   vc   0    0   sky130_fd_pr__nfet_01v8_lvt w=7.2 l=1.8 ad=2.088 as=2.088 pd=14.98  ps=14.98
I3    0    x3   dc 0 ac 1
