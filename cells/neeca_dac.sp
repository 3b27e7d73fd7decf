*==============================================================================
* neeca_dac.sp                     8-bit current DAC, iref master diode
*==============================================================================
* I_dac = code x I_u with I_u = iref / 180 = 55.6 nA; irail = floor(code/8) x I_u
* from bits 3-7, for the rail's V_T. Bit k is m = mult = 2^k units, so each unit
* keeps its own share of the mismatch. Code 0 leaves both outputs open.
.subckt neeca_dac iref b0 b1 b2 b3 b4 b5 b6 b7 idac irail vdd vss

*---- master diode -----------------------------------------------------------
XD  iref  iref vss vss sky130_fd_pr__nfet_01v8 w=1    l=8    ad=0.29   as=0.29   pd=2.58 ps=2.58 m=180 mult=180 $ 180 units: I_u = 55.6 nA in weak inversion

*---- bits onto idac ---------------------------------------------------------
XC0 d0    iref vss vss sky130_fd_pr__nfet_01v8 w=1    l=8    ad=0.29   as=0.29   pd=2.58 ps=2.58 m=1   mult=1   $ bit 0, one unit
XS0 idac  b0   d0  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1   mult=1   $ switch, one a unit: equal drains
XC1 d1    iref vss vss sky130_fd_pr__nfet_01v8 w=1    l=8    ad=0.29   as=0.29   pd=2.58 ps=2.58 m=2   mult=2   $ bit 1
XS1 idac  b1   d1  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2   mult=2
XC2 d2    iref vss vss sky130_fd_pr__nfet_01v8 w=1    l=8    ad=0.29   as=0.29   pd=2.58 ps=2.58 m=4   mult=4   $ bit 2
XS2 idac  b2   d2  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4   mult=4
XC3 d3    iref vss vss sky130_fd_pr__nfet_01v8 w=1    l=8    ad=0.29   as=0.29   pd=2.58 ps=2.58 m=8   mult=8   $ bit 3
XS3 idac  b3   d3  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8   mult=8
XC4 d4    iref vss vss sky130_fd_pr__nfet_01v8 w=1    l=8    ad=0.29   as=0.29   pd=2.58 ps=2.58 m=16  mult=16  $ bit 4
XS4 idac  b4   d4  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16  mult=16
XC5 d5    iref vss vss sky130_fd_pr__nfet_01v8 w=1    l=8    ad=0.29   as=0.29   pd=2.58 ps=2.58 m=32  mult=32  $ bit 5
XS5 idac  b5   d5  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32  mult=32
XC6 d6    iref vss vss sky130_fd_pr__nfet_01v8 w=1    l=8    ad=0.29   as=0.29   pd=2.58 ps=2.58 m=64  mult=64  $ bit 6
XS6 idac  b6   d6  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64  mult=64
XC7 d7    iref vss vss sky130_fd_pr__nfet_01v8 w=1    l=8    ad=0.29   as=0.29   pd=2.58 ps=2.58 m=128 mult=128 $ bit 7
XS7 idac  b7   d7  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=128 mult=128

*---- bits 3-7 onto irail ----------------------------------------------------
* V_T needs only a rough slope, so bits 0-2 are left out (at most 7 units).
XR3 r3    iref vss vss sky130_fd_pr__nfet_01v8 w=1    l=8    ad=0.29   as=0.29   pd=2.58 ps=2.58 m=1   mult=1   $ bit 3, one unit
XQ3 irail b3   r3  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1   mult=1
XR4 r4    iref vss vss sky130_fd_pr__nfet_01v8 w=1    l=8    ad=0.29   as=0.29   pd=2.58 ps=2.58 m=2   mult=2
XQ4 irail b4   r4  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2   mult=2
XR5 r5    iref vss vss sky130_fd_pr__nfet_01v8 w=1    l=8    ad=0.29   as=0.29   pd=2.58 ps=2.58 m=4   mult=4
XQ5 irail b5   r5  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4   mult=4
XR6 r6    iref vss vss sky130_fd_pr__nfet_01v8 w=1    l=8    ad=0.29   as=0.29   pd=2.58 ps=2.58 m=8   mult=8
XQ6 irail b6   r6  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8   mult=8
XR7 r7    iref vss vss sky130_fd_pr__nfet_01v8 w=1    l=8    ad=0.29   as=0.29   pd=2.58 ps=2.58 m=16  mult=16
XQ7 irail b7   r7  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16  mult=16

*---- wire loads (schematic estimate) ----------------------------------------
CWI  iref  vss 20f  $ ideal, iref across the blocks
CWD  idac  vss 20f  $ ideal
CWR  irail vss 20f  $ ideal
.ends neeca_dac
