*==============================================================================
* neeca_cmfb.sp                       common-mode amplifier of one pole
*==============================================================================
* CM(X) above vx raises cmo, which opens the pole's trim devices and pulls X down.
* X sits near 0.5-0.75 V, so the pair is PMOS with its body on the tail.
.subckt neeca_cmfb xp xn vx cmo iref vdd vss

*---- bias from the iref net --------------------------------------------------
XB1  pb   iref vss  vss  sky130_fd_pr__nfet_01v8     w=1 l=8 ad=0.29 as=0.29 pd=2.58  ps=2.58  m=36 mult=36  $ 36 DAC units: 2 uA
XB2  pb   pb   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58  ps=8.58                $ bias diode, 2 uA

*---- stage 1 -----------------------------------------------------------------
XT   tl   pb   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58  ps=8.58  m=4 mult=4    $ tail 8 uA, from iref at every code
XSP  ds   xp   tl   tl   sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58  ps=8.58                $ sense half on X+: two halves average X
XSN  ds   xn   tl   tl   sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58  ps=8.58                $ sense half on X-
XR   dr   vx   tl   tl   sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58  ps=8.58  m=2 mult=2    $ reference half, the sense geometry
XL1  dr   dr   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58  ps=4.58  m=2 mult=2    $ mirror diode, reference side
XL2  ds   dr   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58  ps=4.58  m=2 mult=2    $ L 2 for stage-1 gain

*---- stage 2 -----------------------------------------------------------------
XM2  cmo  ds   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58  ps=4.58  m=2 mult=2    $ XL2's density: no offset
XP2  cmo  pb   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58  ps=8.58  m=2 mult=2    $ 4 uA load; cmo up to vdd - 0.15 V

*---- Miller compensation -----------------------------------------------------
XCC  cmo  cz   sky130_fd_pr__cap_mim_m3_1 w=38 l=38                                                   $ 2.9 pF
XRZ  cz   ds   vss  sky130_fd_pr__res_high_po w=0.35 l=25                                              $ 25 kOhm: flat gain gm1 Rz above 2 MHz
.ends neeca_cmfb
