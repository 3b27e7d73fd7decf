*==============================================================================
* neeca_int_mid.sp                   lossless middle-pole integrator, CMFB
*==============================================================================
* Pole 2. S2 takes the other half's X as its gate, so differentially it cancels
* S1 and every drain conductance on X2; in common mode it adds g. S1's and S2's
* trim gates are cmi; the output stacks' trim gates stay on vc.
.subckt neeca_int_mid inp inn o1p o1n o2p o2n vc vx cmo cmi iref vr vdd vss

*---- half p: S1, the input diode on X ---------------------------------------
XS1PP inp  inp vr   vr  sky130_fd_pr__pfet_01v8_lvt w=170    l=1   ad=49.3    as=49.3    pd=340.58 ps=340.58  $ as in neeca_int_end
XS1NP inp  inp s1p  vss sky130_fd_pr__nfet_01v8_lvt w=30     l=0.8 ad=8.7     as=8.7     pd=60.58  ps=60.58
XS1TP s1p  vc  vss  vss sky130_fd_pr__nfet_01v8_lvt w=7.2    l=1.8 ad=2.088   as=2.088   pd=14.98   ps=14.98
XS1RP s1p  cmi vss  vss sky130_fd_pr__nfet_01v8_lvt w=7.2    l=1.8 ad=2.088   as=2.088   pd=14.98   ps=14.98

*---- half p: S2, cross stack from X- ----------------------------------------
XS2PP inp  inn vr   vr  sky130_fd_pr__pfet_01v8_lvt w=182.4  l=1   ad=52.896  as=52.896  pd=365.38 ps=365.38  $ 1.073 x S1: cancels S1 and the gds on X2
XS2NP inp  inn s2p  vss sky130_fd_pr__nfet_01v8_lvt w=31.65  l=0.8 ad=9.1785  as=9.1785  pd=63.88  ps=63.88
XS2TP s2p  vc  vss  vss sky130_fd_pr__nfet_01v8_lvt w=7.2    l=1.678 ad=2.088   as=2.088   pd=14.98  ps=14.98
XS2RP s2p  cmi vss  vss sky130_fd_pr__nfet_01v8_lvt w=7.2    l=1.678 ad=2.088   as=2.088   pd=14.98  ps=14.98   $ trim on cmi, as S1's

*---- half p: O1 into pole 1 -------------------------------------------------
XO1PP o1p  inp vr   vr  sky130_fd_pr__pfet_01v8_lvt w=170    l=1   ad=49.3    as=49.3    pd=340.58 ps=340.58  $ mirror of S1, 1:1
XO1NP o1p  inp so1p vss sky130_fd_pr__nfet_01v8_lvt w=30     l=0.8 ad=8.7     as=8.7     pd=60.58  ps=60.58
XO1TP so1p vc  vss  vss sky130_fd_pr__nfet_01v8_lvt w=7.2    l=1.8 ad=2.088   as=2.088   pd=14.98   ps=14.98
XO1RP so1p vc  vss  vss sky130_fd_pr__nfet_01v8_lvt w=7.2    l=1.8 ad=2.088   as=2.088   pd=14.98   ps=14.98

*---- half p: O2 into pole 3 -------------------------------------------------
XO2PP o2p  inp vr   vr  sky130_fd_pr__pfet_01v8_lvt w=170    l=1   ad=49.3    as=49.3    pd=340.58 ps=340.58  $ mirror of S1, 1:1
XO2NP o2p  inp so2p vss sky130_fd_pr__nfet_01v8_lvt w=30     l=0.8 ad=8.7     as=8.7     pd=60.58  ps=60.58
XO2TP so2p vc  vss  vss sky130_fd_pr__nfet_01v8_lvt w=7.2    l=1.8 ad=2.088   as=2.088   pd=14.98   ps=14.98
XO2RP so2p vc  vss  vss sky130_fd_pr__nfet_01v8_lvt w=7.2    l=1.8 ad=2.088   as=2.088   pd=14.98   ps=14.98

*---- half n: S1 -------------------------------------------------------------
XS1PN inn  inn vr   vr  sky130_fd_pr__pfet_01v8_lvt w=170    l=1   ad=49.3    as=49.3    pd=340.58 ps=340.58  $ twin of the half-p device
XS1NN inn  inn s1n  vss sky130_fd_pr__nfet_01v8_lvt w=30     l=0.8 ad=8.7     as=8.7     pd=60.58  ps=60.58
XS1TN s1n  vc  vss  vss sky130_fd_pr__nfet_01v8_lvt w=7.2    l=1.8 ad=2.088   as=2.088   pd=14.98   ps=14.98
XS1RN s1n  cmi vss  vss sky130_fd_pr__nfet_01v8_lvt w=7.2    l=1.8 ad=2.088   as=2.088   pd=14.98   ps=14.98

*---- half n: S2 -------------------------------------------------------------
XS2PN inn  inp vr   vr  sky130_fd_pr__pfet_01v8_lvt w=182.4  l=1   ad=52.896  as=52.896  pd=365.38 ps=365.38  $ twin of the half-p device
XS2NN inn  inp s2n  vss sky130_fd_pr__nfet_01v8_lvt w=31.65  l=0.8 ad=9.1785  as=9.1785  pd=63.88  ps=63.88
XS2TN s2n  vc  vss  vss sky130_fd_pr__nfet_01v8_lvt w=7.2    l=1.678 ad=2.088   as=2.088   pd=14.98  ps=14.98
XS2RN s2n  cmi vss  vss sky130_fd_pr__nfet_01v8_lvt w=7.2    l=1.678 ad=2.088   as=2.088   pd=14.98  ps=14.98

*---- half n: O1 -------------------------------------------------------------
XO1PN o1n  inn vr   vr  sky130_fd_pr__pfet_01v8_lvt w=170    l=1   ad=49.3    as=49.3    pd=340.58 ps=340.58  $ twin of the half-p device
XO1NN o1n  inn so1n vss sky130_fd_pr__nfet_01v8_lvt w=30     l=0.8 ad=8.7     as=8.7     pd=60.58  ps=60.58
XO1TN so1n vc  vss  vss sky130_fd_pr__nfet_01v8_lvt w=7.2    l=1.8 ad=2.088   as=2.088   pd=14.98   ps=14.98
XO1RN so1n vc  vss  vss sky130_fd_pr__nfet_01v8_lvt w=7.2    l=1.8 ad=2.088   as=2.088   pd=14.98   ps=14.98

*---- half n: O2 -------------------------------------------------------------
XO2PN o2n  inn vr   vr  sky130_fd_pr__pfet_01v8_lvt w=170    l=1   ad=49.3    as=49.3    pd=340.58 ps=340.58  $ twin of the half-p device
XO2NN o2n  inn so2n vss sky130_fd_pr__nfet_01v8_lvt w=30     l=0.8 ad=8.7     as=8.7     pd=60.58  ps=60.58
XO2TN so2n vc  vss  vss sky130_fd_pr__nfet_01v8_lvt w=7.2    l=1.8 ad=2.088   as=2.088   pd=14.98   ps=14.98
XO2RN so2n vc  vss  vss sky130_fd_pr__nfet_01v8_lvt w=7.2    l=1.8 ad=2.088   as=2.088   pd=14.98   ps=14.98

*---- C2, floating ------------------------------------------------------------
XC2A inp inn sky130_fd_pr__cap_mim_m3_1 w=38.4 l=38.4  $ 3.0 pF, top on inp
XC2B inn inp sky130_fd_pr__cap_mim_m3_1 w=38.4 l=38.4  $ 3.0 pF, top on inn

*---- common-mode feedback ----------------------------------------------------
XCM  inp inn vx cmo iref vdd vss neeca_cmfb
.ends neeca_int_mid
