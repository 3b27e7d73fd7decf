*==============================================================================
* neeca_tune.sp                       gm replica loop that sets vc
*==============================================================================
* Replica A gains I_dac and replica B loses it, so the chord xa..xb is centred on
* the plain S1 point. The amplifier holds xb at y = xa - I_R R, which makes
* g = 2 I_dac / (I_R R) = code / (9 R). Replica C gives vx, the plain S1 level.
* vco (the amplifier's output) and vc (the replicas' gates) are joined in neeca.
.subckt neeca_tune iref idac vco vc vx vr vdd vss

*---- I_dac split -------------------------------------------------------------
XD1  idac idac vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=4   l=4   ad=1.16  as=1.16  pd=8.58   ps=8.58   m=4  mult=4   $ diode for I_dac, 0-14.2 uA
XD2  xa   idac vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=4   l=4   ad=1.16  as=1.16  pd=8.58   ps=8.58   m=4  mult=4   $ I_dac into replica A
XD3  nb   idac vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=4   l=4   ad=1.16  as=1.16  pd=8.58   ps=8.58   m=4  mult=4   $ I_dac into the sink mirror
XN1  nb   nb   vss  vss  sky130_fd_pr__nfet_01v8     w=2   l=4   ad=0.58  as=0.58  pd=4.58   ps=4.58   m=4  mult=4   $ mirror diode
XN2  xb   nb   vss  vss  sky130_fd_pr__nfet_01v8     w=2   l=4   ad=0.58  as=0.58  pd=4.58   ps=4.58   m=4  mult=4   $ I_dac out of replica B

*---- replica A ---------------------------------------------------------------
XPA  xa   xa   vr   vr   sky130_fd_pr__pfet_01v8_lvt w=170 l=1   ad=49.3  as=49.3  pd=340.58 ps=340.58              $ S1's stack
XNA  xa   xa   sa   vss  sky130_fd_pr__nfet_01v8_lvt w=30  l=0.8 ad=8.7   as=8.7   pd=60.58  ps=60.58
XTA  sa   vc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=7.2 l=1.8 ad=2.088 as=2.088 pd=14.98   ps=14.98
XTTA sa   vc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=7.2 l=1.8 ad=2.088 as=2.088 pd=14.98   ps=14.98                $ trim device, gate on vc

*---- replica B ---------------------------------------------------------------
XPB  xb   xb   vr   vr   sky130_fd_pr__pfet_01v8_lvt w=170 l=1   ad=49.3  as=49.3  pd=340.58 ps=340.58
XNB  xb   xb   sb   vss  sky130_fd_pr__nfet_01v8_lvt w=30  l=0.8 ad=8.7   as=8.7   pd=60.58  ps=60.58
XTB  sb   vc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=7.2 l=1.8 ad=2.088 as=2.088 pd=14.98   ps=14.98
XTTB sb   vc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=7.2 l=1.8 ad=2.088 as=2.088 pd=14.98   ps=14.98

*---- replica C: vx, the plain S1 level -------------------------------------
XPC  vx   vx   vr   vr   sky130_fd_pr__pfet_01v8_lvt w=170 l=1   ad=49.3  as=49.3  pd=340.58 ps=340.58
XNC  vx   vx   sc   vss  sky130_fd_pr__nfet_01v8_lvt w=30  l=0.8 ad=8.7   as=8.7   pd=60.58  ps=60.58
XTC  sc   vc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=7.2 l=1.8 ad=2.088 as=2.088 pd=14.98   ps=14.98
XTTC sc   vc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=7.2 l=1.8 ad=2.088 as=2.088 pd=14.98   ps=14.98

*---- reference drop I_R R = 1 uA x 32 kOhm -----------------------------------
XRA  xa   ym   vss  sky130_fd_pr__res_high_po w=1 l=48.4                                                                  $ R/2, 16 kOhm
XRB  ym   y    vss  sky130_fd_pr__res_high_po w=1 l=48.4                                                                  $ R/2
XIRA y    iref vss  vss  sky130_fd_pr__nfet_01v8     w=1   l=8   ad=0.29  as=0.29  pd=2.58   ps=2.58   m=18 mult=18  $ I_R, 18 DAC units
XIQ  pq   iref vss  vss  sky130_fd_pr__nfet_01v8     w=1   l=8   ad=0.29  as=0.29  pd=2.58   ps=2.58   m=18 mult=18  $ I_R again, for the return
XQ1  pq   pq   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=4   l=8   ad=1.16  as=1.16  pd=8.58   ps=8.58                $ L 8: low DIBL, the two drains differ
XQ2  xa   pq   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=4   l=8   ad=1.16  as=1.16  pd=8.58   ps=8.58                $ returns I_R to xa: R costs A nothing

*---- amplifier bias ----------------------------------------------------------
XB1  pbt  iref vss  vss  sky130_fd_pr__nfet_01v8     w=1   l=8   ad=0.29  as=0.29  pd=2.58   ps=2.58   m=18 mult=18  $ 1 uA from iref at every code
XB2  pbt  pbt  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=4   l=2   ad=1.16  as=1.16  pd=8.58   ps=8.58

*---- stage 1: y above xb pulls n1 down ---------------------------------------
XM5  t    pbt  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=4   l=2   ad=1.16  as=1.16  pd=8.58   ps=8.58   m=2  mult=2   $ tail 2 uA
XM1  n0   xb   t    t    sky130_fd_pr__pfet_01v8_lvt w=20  l=8   ad=5.8   as=5.8   pd=40.58  ps=40.58               $ PMOS pair: inputs near 0.5-0.75 V
XM2  n1   y    t    t    sky130_fd_pr__pfet_01v8_lvt w=20  l=8   ad=5.8   as=5.8   pd=40.58  ps=40.58               $ 160 um2: offset sigma near 0.6 mV of 32
XM3  n0   n0   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=8   l=8   ad=2.32  as=2.32  pd=16.58  ps=16.58               $ mirror diode, 64 um2 for offset
XM4  n1   n0   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=8   l=8   ad=2.32  as=2.32  pd=16.58  ps=16.58

*---- stage 2: common source onto vco -----------------------------------------
XM6  vco  n1   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=8   l=8   ad=2.32  as=2.32  pd=16.58  ps=16.58  m=8  mult=8   $ 8 x XM4 at 8 x its current: no offset
XM7  vco  pbt  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=4   l=2   ad=1.16  as=1.16  pd=8.58   ps=8.58   m=8  mult=8   $ 8 uA: the vc pole near 5 MHz

*---- Miller compensation -----------------------------------------------------
XCC  n1   cz   sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                                   $ 1.8 pF: n1 dominant
XRZ  cz   vco  vss  sky130_fd_pr__res_high_po w=1 l=122                                                                 $ 40 kOhm: zero near 2.2 MHz
.ends neeca_tune
