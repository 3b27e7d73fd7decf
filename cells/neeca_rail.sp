*==============================================================================
* neeca_rail.sp                     stack rail vr, triode Vds held at V_T
*==============================================================================
* The loop holds the S1 replica's triode drain sr at V_T = (I_0 + irail) R, so
* every stack on vr sees its triode device at V_T. I_0 is 4 DAC units and the
* DAC adds floor(code/8) units on irail: V_T is 12 mV at code 16, 69 mV at 255.
* V_T nearly in proportion to the code keeps the triode overdrive alike at every
* code, so the triode margin and the tuning loop's gain stay in range at code 16.
* With vc = 0 the replica is off, sr follows vr, and vr waits near the threshold
* point. ro (the amplifier's output) and ri (the pass gate) are joined in neeca.
.subckt neeca_rail iref irail vc ro ri vr vdd vss

*---- S1 replica on vr and vc -------------------------------------------------
XRP  xr   xr   vr   vr   sky130_fd_pr__pfet_01v8_lvt w=170 l=1    ad=49.3  as=49.3  pd=340.58 ps=340.58              $ S1's stack
XRN  xr   xr   sr   vss  sky130_fd_pr__nfet_01v8_lvt w=30  l=0.8  ad=8.7   as=8.7   pd=60.58  ps=60.58
XRT  sr   vc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=7.2 l=1.8  ad=2.088 as=2.088 pd=14.98   ps=14.98
XRR  sr   vc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=7.2 l=1.8  ad=2.088 as=2.088 pd=14.98   ps=14.98                $ trim device, gate on vc

*---- V_T reference -----------------------------------------------------------
XI0  irail iref vss vss  sky130_fd_pr__nfet_01v8     w=1   l=8    ad=0.29  as=0.29  pd=2.58   ps=2.58   m=4  mult=4   $ I_0, 4 DAC units beside the DAC's irail
XPD  irail irail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4   l=4    ad=1.16  as=1.16  pd=8.58   ps=8.58                $ diode for I_0 + irail, 1.7-3.4 uA
XPM  vt   irail vdd vdd  sky130_fd_pr__pfet_01v8_lvt w=4   l=4    ad=1.16  as=1.16  pd=8.58   ps=8.58                $ copies it into R
XRV  vt   vss  vss  sky130_fd_pr__res_high_po w=1 l=104.6                                                              $ 34.6 kOhm: V_T 12-69 mV

*---- amplifier bias ----------------------------------------------------------
XB1  pbr  iref vss  vss  sky130_fd_pr__nfet_01v8     w=1   l=8    ad=0.29  as=0.29  pd=2.58   ps=2.58   m=18 mult=18  $ 1 uA from iref at every code
XB2  pbr  pbr  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=4   l=2    ad=1.16  as=1.16  pd=8.58   ps=8.58

*---- level shift: sr and vt up by one PMOS Vsg -------------------------------
* A PMOS pair cannot take inputs of 40-70 mV and still drive the pass gate near
* vdd - 0.6 V, so matched followers lift both inputs to an NMOS pair.
XF1  vss  sr   ls1  vdd  sky130_fd_pr__pfet_01v8_lvt w=4   l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58                $ follower, body on vdd for more lift
XF2  vss  vt   ls2  vdd  sky130_fd_pr__pfet_01v8_lvt w=4   l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58
XFS1 ls1  pbr  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=4   l=2    ad=1.16  as=1.16  pd=8.58   ps=8.58   m=2  mult=2   $ 2 uA: follower pole above 20 MHz
XFS2 ls2  pbr  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=4   l=2    ad=1.16  as=1.16  pd=8.58   ps=8.58   m=2  mult=2

*---- amplifier: sr above V_T raises ro ---------------------------------------
XAT  ta   iref vss  vss  sky130_fd_pr__nfet_01v8     w=1   l=8    ad=0.29  as=0.29  pd=2.58   ps=2.58   m=144 mult=144 $ tail 8 uA: the rail leads the tuning loop
XA1  d1   ls1  ta   vss  sky130_fd_pr__nfet_01v8_lvt w=8   l=4    ad=2.32  as=2.32  pd=16.58  ps=16.58               $ L 4: the drains differ by 0.3 V
XA2  ro   ls2  ta   vss  sky130_fd_pr__nfet_01v8_lvt w=8   l=4    ad=2.32  as=2.32  pd=16.58  ps=16.58
XA3  d1   d1   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=4   l=4    ad=1.16  as=1.16  pd=8.58   ps=8.58   m=4  mult=4   $ mirror diode on the sr side
XA4  ro   d1   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=4   l=4    ad=1.16  as=1.16  pd=8.58   ps=8.58   m=4  mult=4

*---- pass device and compensation --------------------------------------------
XPS  vr   ri   vdd  vdd  sky130_fd_pr__pfet_01v8     w=200 l=0.15 ad=58    as=58    pd=400.58 ps=400.58              $ standard Vt: off at ff_hot, code 16; 4 mA at ss_cold
XCM  ri   vr   sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7                                                                  $ 0.15 pF Miller: splits the ri and vr poles
XCV  vr   vss  sky130_fd_pr__cap_mim_m3_1 w=70 l=70                                                                    $ 10 pF on vr for CM transients
.ends neeca_rail
