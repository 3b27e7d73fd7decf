*==============================================================================
* neeca_outmir.sp                      output mirror, gain 2.25, first cut
*==============================================================================
* Nothing on vr faces the outputs: NMOS sinks on their own triode devices take the
* NMOS half, the PMOS half is folded into an NMOS mirror at the opposite output,
* and PMOS sources from vdd return the DC, set by a replica of the sinks.
.subckt neeca_outmir inp inn outp outn vc vr vdd vss

*---- half p: input diode on X_m+ ---------------------------------------------
XIPP inp  inp  vr   vr   sky130_fd_pr__pfet_01v8_lvt w=85     l=0.5 ad=24.65  as=24.65  pd=170.58 ps=170.58  $ S1's W/L at L 0.5
XINP inp  inp  sip  vss  sky130_fd_pr__nfet_01v8_lvt w=18.75  l=0.5 ad=5.4375 as=5.4375 pd=38.08  ps=38.08
XITP sip  vc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=7.2    l=1.8 ad=2.088  as=2.088  pd=14.98   ps=14.98    $ as a stack's triode pair
XIRP sip  vc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=7.2    l=1.8 ad=2.088  as=2.088  pd=14.98   ps=14.98

*---- half p: sink at outp, fold to outn --------------------------------------
XSNP outp inp  ssp  vss  sky130_fd_pr__nfet_01v8_lvt w=42.19  l=0.5 ad=12.235 as=12.235 pd=84.96  ps=84.96   $ 2.25 x the input NMOS
XSTP ssp  vc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=16.2     l=1.8 ad=4.698  as=4.698  pd=32.98  ps=32.98   $ 2.25 x its triode pair
XSRP ssp  vc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=16.2     l=1.8 ad=4.698  as=4.698  pd=32.98  ps=32.98
XFPP fdp  inp  vr   vr   sky130_fd_pr__pfet_01v8_lvt w=191.25 l=0.5 ad=55.46  as=55.46  pd=383.08 ps=383.08  $ 2.25 x the input PMOS
XFDP fdp  fdp  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=20     l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58   $ fold diode
XFSP outn fdp  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=20     l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58   $ fold sink, 1:1
XPSP outp qd   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=80     l=0.5 ad=23.2   as=23.2   pd=160.58 ps=160.58  $ 4 x the replica diode

*---- half n ------------------------------------------------------------------
XIPN inn  inn  vr   vr   sky130_fd_pr__pfet_01v8_lvt w=85     l=0.5 ad=24.65  as=24.65  pd=170.58 ps=170.58
XINN inn  inn  sin  vss  sky130_fd_pr__nfet_01v8_lvt w=18.75  l=0.5 ad=5.4375 as=5.4375 pd=38.08  ps=38.08
XITN sin  vc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=7.2    l=1.8 ad=2.088  as=2.088  pd=14.98   ps=14.98
XIRN sin  vc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=7.2    l=1.8 ad=2.088  as=2.088  pd=14.98   ps=14.98
XSNN outn inn  ssn  vss  sky130_fd_pr__nfet_01v8_lvt w=42.19  l=0.5 ad=12.235 as=12.235 pd=84.96  ps=84.96
XSTN ssn  vc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=16.2     l=1.8 ad=4.698  as=4.698  pd=32.98  ps=32.98
XSRN ssn  vc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=16.2     l=1.8 ad=4.698  as=4.698  pd=32.98  ps=32.98
XFPN fdn  inn  vr   vr   sky130_fd_pr__pfet_01v8_lvt w=191.25 l=0.5 ad=55.46  as=55.46  pd=383.08 ps=383.08
XFDN fdn  fdn  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=20     l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58
XFSN outp fdn  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=20     l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58
XPSN outn qd   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=80     l=0.5 ad=23.2   as=23.2   pd=160.58 ps=160.58

*---- replica of one output's DC ----------------------------------------------
* Two quarter sinks on X_m+ and X_m-: the signal cancels, the DC is N/2 x I_in.
XQAP qd   inp  sqa  vss  sky130_fd_pr__nfet_01v8_lvt w=10.55  l=0.5 ad=3.06   as=3.06   pd=21.68  ps=21.68   $ N/4 x the input NMOS
XQTA sqa  vc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=8.1    l=1.8 ad=2.349  as=2.349  pd=16.78   ps=16.78    $ N/4 x its triode pair, one device
XQAN qd   inn  sqb  vss  sky130_fd_pr__nfet_01v8_lvt w=10.55  l=0.5 ad=3.06   as=3.06   pd=21.68  ps=21.68
XQTB sqb  vc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=8.1    l=1.8 ad=2.349  as=2.349  pd=16.78    ps=16.78 
XQP  qd   qd   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=20     l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58   $ replica diode
.ends neeca_outmir
