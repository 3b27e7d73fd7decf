*==============================================================================
* neeca_int_mid.sp                   lossless middle-pole integrator, CMFB
*==============================================================================
* Pole 2. S2 takes the other half's X as its gate, so differentially it cancels
* S1 and every drain conductance on X2; in common mode it adds g. S1's and S2's
* trim gates are cmi; the output stacks' trim gates stay on vc.
* The PMOS of every stack are fingers of one width at one L: S1, O1 and O2 take
* 14 and S2 takes 15, so S2/S1 = 15/14 exactly. The NMOS are the end poles' four
* 7.5 um fingers and the triode devices one finger each, S2's 15/14 as wide
* (within 0.01 %) at one L, because narrow fingers (2.145 and 0.515 um) carry
* less in the kit's model than the wide devices of the end poles and the tuning
* replicas, which set g. Fingers are listed as m = mult copies.
.subckt neeca_int_mid inp inn o1p o1n o2p o2n vc vx cmo cmi iref vr vdd vss

*---- half p: S1, the input diode on X ---------------------------------------
XS1PP inp  inp vr   vr  sky130_fd_pr__pfet_01v8_lvt w=12.145 l=1   m=14 mult=14 ad=3.52205 as=3.52205 pd=24.87 ps=24.87  $ 14 x 12.145 = 170.03, the end poles' 170 on the 5 nm grid
XS1NP inp  inp s1p  vss sky130_fd_pr__nfet_01v8_lvt w=7.5    l=0.8 m=4  mult=4  ad=2.175   as=2.175   pd=15.58 ps=15.58   $ the end poles' four 7.5 um fingers
XS1TP s1p  vc  vss  vss sky130_fd_pr__nfet_01v8_lvt w=7.2    l=1.8 ad=2.088   as=2.088   pd=14.98 ps=14.98   $ main triode, as the end poles'
XS1RP s1p  cmi vss  vss sky130_fd_pr__nfet_01v8_lvt w=7.2    l=1.8 ad=2.088   as=2.088   pd=14.98 ps=14.98   $ trim, equal to the main device

*---- half p: S2, cross stack from X- ----------------------------------------
XS2PP inp  inn vr   vr  sky130_fd_pr__pfet_01v8_lvt w=12.145 l=1   m=15 mult=15 ad=3.52205 as=3.52205 pd=24.87 ps=24.87  $ 15 of S1's fingers: cancels S1 and the gds on X2
XS2NP inp  inn s2p  vss sky130_fd_pr__nfet_01v8_lvt w=8.035  l=0.8 m=4  mult=4  ad=2.33015 as=2.33015 pd=16.65 ps=16.65   $ 15/14 of S1's finger
XS2TP s2p  vc  vss  vss sky130_fd_pr__nfet_01v8_lvt w=7.715  l=1.8 ad=2.23735 as=2.23735 pd=16.01 ps=16.01   $ 15/14 of S1's width at S1's L
XS2RP s2p  cmi vss  vss sky130_fd_pr__nfet_01v8_lvt w=7.715  l=1.8 ad=2.23735 as=2.23735 pd=16.01 ps=16.01   $ trim on cmi, as S1's

*---- half p: O1 into pole 1 -------------------------------------------------
XO1PP o1p  inp vr   vr  sky130_fd_pr__pfet_01v8_lvt w=12.145 l=1   m=14 mult=14 ad=3.52205 as=3.52205 pd=24.87 ps=24.87  $ mirror of S1, 1:1
XO1NP o1p  inp so1p vss sky130_fd_pr__nfet_01v8_lvt w=7.5    l=0.8 m=4  mult=4  ad=2.175   as=2.175   pd=15.58 ps=15.58
XO1TP so1p vc  vss  vss sky130_fd_pr__nfet_01v8_lvt w=7.2    l=1.8 ad=2.088   as=2.088   pd=14.98 ps=14.98
XO1RP so1p vc  vss  vss sky130_fd_pr__nfet_01v8_lvt w=7.2    l=1.8 ad=2.088   as=2.088   pd=14.98 ps=14.98

*---- half p: O2 into pole 3 -------------------------------------------------
XO2PP o2p  inp vr   vr  sky130_fd_pr__pfet_01v8_lvt w=12.145 l=1   m=14 mult=14 ad=3.52205 as=3.52205 pd=24.87 ps=24.87  $ mirror of S1, 1:1
XO2NP o2p  inp so2p vss sky130_fd_pr__nfet_01v8_lvt w=7.5    l=0.8 m=4  mult=4  ad=2.175   as=2.175   pd=15.58 ps=15.58
XO2TP so2p vc  vss  vss sky130_fd_pr__nfet_01v8_lvt w=7.2    l=1.8 ad=2.088   as=2.088   pd=14.98 ps=14.98
XO2RP so2p vc  vss  vss sky130_fd_pr__nfet_01v8_lvt w=7.2    l=1.8 ad=2.088   as=2.088   pd=14.98 ps=14.98

*---- half n: S1 -------------------------------------------------------------
XS1PN inn  inn vr   vr  sky130_fd_pr__pfet_01v8_lvt w=12.145 l=1   m=14 mult=14 ad=3.52205 as=3.52205 pd=24.87 ps=24.87  $ twin of the half-p device
XS1NN inn  inn s1n  vss sky130_fd_pr__nfet_01v8_lvt w=7.5    l=0.8 m=4  mult=4  ad=2.175   as=2.175   pd=15.58 ps=15.58
XS1TN s1n  vc  vss  vss sky130_fd_pr__nfet_01v8_lvt w=7.2    l=1.8 ad=2.088   as=2.088   pd=14.98 ps=14.98
XS1RN s1n  cmi vss  vss sky130_fd_pr__nfet_01v8_lvt w=7.2    l=1.8 ad=2.088   as=2.088   pd=14.98 ps=14.98

*---- half n: S2 -------------------------------------------------------------
XS2PN inn  inp vr   vr  sky130_fd_pr__pfet_01v8_lvt w=12.145 l=1   m=15 mult=15 ad=3.52205 as=3.52205 pd=24.87 ps=24.87  $ twin of the half-p device
XS2NN inn  inp s2n  vss sky130_fd_pr__nfet_01v8_lvt w=8.035  l=0.8 m=4  mult=4  ad=2.33015 as=2.33015 pd=16.65 ps=16.65
XS2TN s2n  vc  vss  vss sky130_fd_pr__nfet_01v8_lvt w=7.715  l=1.8 ad=2.23735 as=2.23735 pd=16.01 ps=16.01
XS2RN s2n  cmi vss  vss sky130_fd_pr__nfet_01v8_lvt w=7.715  l=1.8 ad=2.23735 as=2.23735 pd=16.01 ps=16.01

*---- half n: O1 -------------------------------------------------------------
XO1PN o1n  inn vr   vr  sky130_fd_pr__pfet_01v8_lvt w=12.145 l=1   m=14 mult=14 ad=3.52205 as=3.52205 pd=24.87 ps=24.87  $ twin of the half-p device
XO1NN o1n  inn so1n vss sky130_fd_pr__nfet_01v8_lvt w=7.5    l=0.8 m=4  mult=4  ad=2.175   as=2.175   pd=15.58 ps=15.58
XO1TN so1n vc  vss  vss sky130_fd_pr__nfet_01v8_lvt w=7.2    l=1.8 ad=2.088   as=2.088   pd=14.98 ps=14.98
XO1RN so1n vc  vss  vss sky130_fd_pr__nfet_01v8_lvt w=7.2    l=1.8 ad=2.088   as=2.088   pd=14.98 ps=14.98

*---- half n: O2 -------------------------------------------------------------
XO2PN o2n  inn vr   vr  sky130_fd_pr__pfet_01v8_lvt w=12.145 l=1   m=14 mult=14 ad=3.52205 as=3.52205 pd=24.87 ps=24.87  $ twin of the half-p device
XO2NN o2n  inn so2n vss sky130_fd_pr__nfet_01v8_lvt w=7.5    l=0.8 m=4  mult=4  ad=2.175   as=2.175   pd=15.58 ps=15.58
XO2TN so2n vc  vss  vss sky130_fd_pr__nfet_01v8_lvt w=7.2    l=1.8 ad=2.088   as=2.088   pd=14.98 ps=14.98
XO2RN so2n vc  vss  vss sky130_fd_pr__nfet_01v8_lvt w=7.2    l=1.8 ad=2.088   as=2.088   pd=14.98 ps=14.98

*---- C2, floating, common centroid ------------------------------------------
* Four units, two with the top plate on each side, on the diagonals of a 2 x 2
* array. The unit keeps the kit's area and perimeter capacitance of the former
* two 38.4 um units: 4 (27.11 + 0.15)^2 = 2972.4 against 2 (38.4 + 0.15)^2 = 2972.2.
XC2A inp inn sky130_fd_pr__cap_mim_m3_1 w=27.11 l=27.11 m=2 mult=2  $ 3.0 pF, top on inp
XC2B inn inp sky130_fd_pr__cap_mim_m3_1 w=27.11 l=27.11 m=2 mult=2  $ 3.0 pF, top on inn

*---- common-mode feedback ----------------------------------------------------
XCM  inp inn vx cmo iref vdd vss neeca_cmfb
.ends neeca_int_mid
