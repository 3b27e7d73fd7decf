*==============================================================================
* neeca_int_end.sp                      end-pole integrator with its CMFB
*==============================================================================
* Poles 1 and 3. The stacks run from the regulated rail vr, so each triode device
* sits at V_T. o2's bottom gates are vc2: vc in pole 3, vss in pole 1 (spare off).
* SD and SX cancel differentially and add g in common mode, so the mode
* X1 = -X2 = X3 keeps a restoring conductance and the three poles cannot latch.
* The trim devices (gate cmi) are those of S1, SD and SX, all on this pole's X.
.subckt neeca_int_end inp inn o1p o1n o2p o2n vc vc2 vx cmo cmi iref vr vdd vss

*---- half p: S1, the input diode on X ---------------------------------------
XS1PP inp  inp vr   vr  sky130_fd_pr__pfet_01v8_lvt w=170 l=1   ad=49.3  as=49.3  pd=340.58 ps=340.58  $ W/L 170: gm/ID near 22 at I_B
XS1NP inp  inp s1p  vss sky130_fd_pr__nfet_01v8_lvt w=30  l=0.8 ad=8.7   as=8.7   pd=60.58  ps=60.58   $ L 0.8: degenerated gds near 0.5 % of g
XS1TP s1p  vc  vss  vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=1.8 ad=2.088 as=2.088 pd=14.98  ps=14.98   $ main triode, W/L 4: 55 uA at ff_hot, code 255
XS1RP s1p  cmi vss  vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=1.8 ad=2.088 as=2.088 pd=14.98  ps=14.98   $ trim, equal to the main device

*---- half p: SD and SX, the CM-only pair ------------------------------------
XSDPP inp  inp vr   vr  sky130_fd_pr__pfet_01v8_lvt w=85  l=1   ad=24.65 as=24.65 pd=170.58 ps=170.58  $ half an S1 on X
XSDNP inp  inp sdp  vss sky130_fd_pr__nfet_01v8_lvt w=15  l=0.8 ad=4.35  as=4.35  pd=30.58  ps=30.58
XSDTP sdp  cmi vss  vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=1.8 ad=2.088 as=2.088 pd=14.98  ps=14.98   $ one unit triode device, trimmed
XSXPP inp  inn vr   vr  sky130_fd_pr__pfet_01v8_lvt w=85  l=1   ad=24.65 as=24.65 pd=170.58 ps=170.58  $ cross from X-: cancels SD differentially
XSXNP inp  inn sxp  vss sky130_fd_pr__nfet_01v8_lvt w=15  l=0.8 ad=4.35  as=4.35  pd=30.58  ps=30.58
XSXTP sxp  cmi vss  vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=1.8 ad=2.088 as=2.088 pd=14.98  ps=14.98

*---- half p: O1 into pole 2 -------------------------------------------------
XO1PP o1p  inp vr   vr  sky130_fd_pr__pfet_01v8_lvt w=170 l=1   ad=49.3  as=49.3  pd=340.58 ps=340.58  $ mirror of S1, 1:1; L 1: gds near 2 % of g
XO1NP o1p  inp so1p vss sky130_fd_pr__nfet_01v8_lvt w=30  l=0.8 ad=8.7   as=8.7   pd=60.58  ps=60.58
XO1TP so1p vc  vss  vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=1.8 ad=2.088 as=2.088 pd=14.98  ps=14.98
XO1RP so1p vc  vss  vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=1.8 ad=2.088 as=2.088 pd=14.98  ps=14.98

*---- half p: O2 into the output mirror --------------------------------------
XO2PP o2p  inp vr   vr  sky130_fd_pr__pfet_01v8_lvt w=170 l=1   ad=49.3  as=49.3  pd=340.58 ps=340.58  $ as O1
XO2NP o2p  inp so2p vss sky130_fd_pr__nfet_01v8_lvt w=30  l=0.8 ad=8.7   as=8.7   pd=60.58  ps=60.58
XO2TP so2p vc2 vss  vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=1.8 ad=2.088 as=2.088 pd=14.98  ps=14.98
XO2RP so2p vc2 vss  vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=1.8 ad=2.088 as=2.088 pd=14.98  ps=14.98

*---- half n: S1 -------------------------------------------------------------
XS1PN inn  inn vr   vr  sky130_fd_pr__pfet_01v8_lvt w=170 l=1   ad=49.3  as=49.3  pd=340.58 ps=340.58  $ twin of the half-p device
XS1NN inn  inn s1n  vss sky130_fd_pr__nfet_01v8_lvt w=30  l=0.8 ad=8.7   as=8.7   pd=60.58  ps=60.58
XS1TN s1n  vc  vss  vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=1.8 ad=2.088 as=2.088 pd=14.98  ps=14.98
XS1RN s1n  cmi vss  vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=1.8 ad=2.088 as=2.088 pd=14.98  ps=14.98

*---- half n: SD and SX ------------------------------------------------------
XSDPN inn  inn vr   vr  sky130_fd_pr__pfet_01v8_lvt w=85  l=1   ad=24.65 as=24.65 pd=170.58 ps=170.58  $ twin of the half-p device
XSDNN inn  inn sdn  vss sky130_fd_pr__nfet_01v8_lvt w=15  l=0.8 ad=4.35  as=4.35  pd=30.58  ps=30.58
XSDTN sdn  cmi vss  vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=1.8 ad=2.088 as=2.088 pd=14.98  ps=14.98
XSXPN inn  inp vr   vr  sky130_fd_pr__pfet_01v8_lvt w=85  l=1   ad=24.65 as=24.65 pd=170.58 ps=170.58
XSXNN inn  inp sxn  vss sky130_fd_pr__nfet_01v8_lvt w=15  l=0.8 ad=4.35  as=4.35  pd=30.58  ps=30.58
XSXTN sxn  cmi vss  vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=1.8 ad=2.088 as=2.088 pd=14.98  ps=14.98

*---- half n: O1 -------------------------------------------------------------
XO1PN o1n  inn vr   vr  sky130_fd_pr__pfet_01v8_lvt w=170 l=1   ad=49.3  as=49.3  pd=340.58 ps=340.58  $ twin of the half-p device
XO1NN o1n  inn so1n vss sky130_fd_pr__nfet_01v8_lvt w=30  l=0.8 ad=8.7   as=8.7   pd=60.58  ps=60.58
XO1TN so1n vc  vss  vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=1.8 ad=2.088 as=2.088 pd=14.98  ps=14.98
XO1RN so1n vc  vss  vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=1.8 ad=2.088 as=2.088 pd=14.98  ps=14.98

*---- half n: O2 -------------------------------------------------------------
XO2PN o2n  inn vr   vr  sky130_fd_pr__pfet_01v8_lvt w=170 l=1   ad=49.3  as=49.3  pd=340.58 ps=340.58  $ twin of the half-p device
XO2NN o2n  inn so2n vss sky130_fd_pr__nfet_01v8_lvt w=30  l=0.8 ad=8.7   as=8.7   pd=60.58  ps=60.58
XO2TN so2n vc2 vss  vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=1.8 ad=2.088 as=2.088 pd=14.98  ps=14.98
XO2RN so2n vc2 vss  vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=1.8 ad=2.088 as=2.088 pd=14.98  ps=14.98

*---- C1, floating, common centroid ------------------------------------------
* Eight units, four with the top plate on each side, so both halves see the same
* plate parasitics. C1 with the gates and the mixer's 1 pF sets the edge.
XC1A inp inn sky130_fd_pr__cap_mim_m3_1 w=25.3 l=25.3 m=4 mult=4  $ 5.2 pF, top on inp
XC1B inn inp sky130_fd_pr__cap_mim_m3_1 w=25.3 l=25.3 m=4 mult=4  $ 5.2 pF, top on inn

*---- common-mode feedback ----------------------------------------------------
XCM  inp inn vx cmo iref vdd vss neeca_cmfb
.ends neeca_int_end
