*==============================================================================
* neeca_outmir.sp                     output mirror, gain 19/7
*==============================================================================
* The NMOS half of each diode's signal is mirrored 19:7 by a sink into its own
* output, the PMOS half by a fold into the opposite output. Nothing on vr faces an
* output. The PMOS sources from vdd copy a replica of one output's sinks.
* The PMOS sources and all cascodes are long (L 1.2), because their gates are off
* X_m. At L 0.45 their DIBL moved the sources 25 % off the replica (ff_hot, code 16).
* The cascode gates come from replicas held at 75-80 % of their saturated current,
* under a diode at several times the cascodes' current density.
.subckt neeca_outmir inp inn outp outn vc vr vdd vss

*---- half p: input diode on X_m+ --------------------------------------------
XIPP inp  inp  vr   vr   sky130_fd_pr__pfet_01v8_lvt w=12.8 l=0.7  ad=3.712  as=3.712  pd=26.18 ps=26.18 m=7  mult=7   $ 7 units; L 0.7 for low DIBL on a diode
XINP inp  inp  sip  vss  sky130_fd_pr__nfet_01v8_lvt w=3.84 l=0.45 ad=1.1136 as=1.1136 pd=8.26  ps=8.26  m=7  mult=7   $ Vgs with XIPP leaves Vds below V_T
XITP sip  vc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=2.4  l=1.8  ad=0.696  as=0.696  pd=5.38  ps=5.38  m=7  mult=7   $ 2.4 um a unit: triode margin above S1's

*---- half p: sink into outp -------------------------------------------------
XSNP dsp  inp  ssp  vss  sky130_fd_pr__nfet_01v8_lvt w=3.84 l=0.45 ad=1.1136 as=1.1136 pd=8.26  ps=8.26  m=19 mult=19  $ 19 input units: the ratio
XSTP ssp  vc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=2.4  l=1.8  ad=0.696  as=0.696  pd=5.38  ps=5.38  m=19 mult=19  $ 19 triode units
XSCP outp vcn  dsp  vss  sky130_fd_pr__nfet_01v8_lvt w=2.4  l=1.2  ad=0.696  as=0.696  pd=5.38  ps=5.38  m=76 mult=76  $ cascode at 1/24 of XBC's density

*---- half p: fold into outn -------------------------------------------------
XFPP fap  inp  vr   vr   sky130_fd_pr__pfet_01v8_lvt w=12.8 l=0.7  ad=3.712  as=3.712  pd=26.18 ps=26.18 m=19 mult=19  $ 19 input units: the ratio
XFDP fap  fap  sfp  vss  sky130_fd_pr__nfet_01v8_lvt w=3.84 l=0.45 ad=1.1136 as=1.1136 pd=8.26  ps=8.26  m=19 mult=19  $ the input NMOS x 19/7: fap sits at X_m
XFTP sfp  vc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=2.4  l=1.8  ad=0.696  as=0.696  pd=5.38  ps=5.38  m=19 mult=19
XFSP fkp  fap  sgp  vss  sky130_fd_pr__nfet_01v8_lvt w=3.84 l=0.45 ad=1.1136 as=1.1136 pd=8.26  ps=8.26  m=19 mult=19  $ 1:1, the twin of XSNP
XFUP sgp  vc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=2.4  l=1.8  ad=0.696  as=0.696  pd=5.38  ps=5.38  m=19 mult=19
XFKP outn vcn  fkp  vss  sky130_fd_pr__nfet_01v8_lvt w=2.4  l=1.2  ad=0.696  as=0.696  pd=5.38  ps=5.38  m=76 mult=76  $ as XSCP

*---- half p: source into outp -----------------------------------------------
XPSP psp  pg   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=1.2  ad=2.32   as=2.32   pd=16.58 ps=16.58 m=38 mult=38  $ 9.5 x the replica: both sinks' DC
XPCP outp vcp  psp  vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=1.2  ad=2.32   as=2.32   pd=16.58 ps=16.58 m=38 mult=38  $ cascode at 1/4 of XCC's density

*---- half n: input diode on X_m- --------------------------------------------
XIPN inn  inn  vr   vr   sky130_fd_pr__pfet_01v8_lvt w=12.8 l=0.7  ad=3.712  as=3.712  pd=26.18 ps=26.18 m=7  mult=7   $ twin of the half-p device
XINN inn  inn  sin  vss  sky130_fd_pr__nfet_01v8_lvt w=3.84 l=0.45 ad=1.1136 as=1.1136 pd=8.26  ps=8.26  m=7  mult=7
XITN sin  vc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=2.4  l=1.8  ad=0.696  as=0.696  pd=5.38  ps=5.38  m=7  mult=7

*---- half n: sink into outn -------------------------------------------------
XSNN dsn  inn  ssn  vss  sky130_fd_pr__nfet_01v8_lvt w=3.84 l=0.45 ad=1.1136 as=1.1136 pd=8.26  ps=8.26  m=19 mult=19  $ twin of the half-p device
XSTN ssn  vc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=2.4  l=1.8  ad=0.696  as=0.696  pd=5.38  ps=5.38  m=19 mult=19
XSCN outn vcn  dsn  vss  sky130_fd_pr__nfet_01v8_lvt w=2.4  l=1.2  ad=0.696  as=0.696  pd=5.38  ps=5.38  m=76 mult=76

*---- half n: fold into outp -------------------------------------------------
XFPN fan  inn  vr   vr   sky130_fd_pr__pfet_01v8_lvt w=12.8 l=0.7  ad=3.712  as=3.712  pd=26.18 ps=26.18 m=19 mult=19  $ twin of the half-p device
XFDN fan  fan  sfn  vss  sky130_fd_pr__nfet_01v8_lvt w=3.84 l=0.45 ad=1.1136 as=1.1136 pd=8.26  ps=8.26  m=19 mult=19
XFTN sfn  vc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=2.4  l=1.8  ad=0.696  as=0.696  pd=5.38  ps=5.38  m=19 mult=19
XFSN fkn  fan  sgn  vss  sky130_fd_pr__nfet_01v8_lvt w=3.84 l=0.45 ad=1.1136 as=1.1136 pd=8.26  ps=8.26  m=19 mult=19
XFUN sgn  vc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=2.4  l=1.8  ad=0.696  as=0.696  pd=5.38  ps=5.38  m=19 mult=19
XFKN outp vcn  fkn  vss  sky130_fd_pr__nfet_01v8_lvt w=2.4  l=1.2  ad=0.696  as=0.696  pd=5.38  ps=5.38  m=76 mult=76

*---- half n: source into outn -----------------------------------------------
XPSN psn  pg   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=1.2  ad=2.32   as=2.32   pd=16.58 ps=16.58 m=38 mult=38  $ twin of the half-p device
XPCN outn vcp  psn  vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=1.2  ad=2.32   as=2.32   pd=16.58 ps=16.58 m=38 mult=38

*---- replica of one output's sinks ------------------------------------------
* One sink unit and one fold-sink unit a half, so the signal cancels and qd
* carries 4/38 of an output's DC at the sinks' drain voltage.
XQNP qd   inp  sqp  vss  sky130_fd_pr__nfet_01v8_lvt w=3.84 l=0.45 ad=1.1136 as=1.1136 pd=8.26  ps=8.26                $ one sink unit
XQTP sqp  vc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=2.4  l=1.8  ad=0.696  as=0.696  pd=5.38  ps=5.38
XQFP qd   fap  srp  vss  sky130_fd_pr__nfet_01v8_lvt w=3.84 l=0.45 ad=1.1136 as=1.1136 pd=8.26  ps=8.26                $ one fold-sink unit
XQUP srp  vc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=2.4  l=1.8  ad=0.696  as=0.696  pd=5.38  ps=5.38
XQNN qd   inn  sqn  vss  sky130_fd_pr__nfet_01v8_lvt w=3.84 l=0.45 ad=1.1136 as=1.1136 pd=8.26  ps=8.26
XQTN sqn  vc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=2.4  l=1.8  ad=0.696  as=0.696  pd=5.38  ps=5.38
XQFN qd   fan  srn  vss  sky130_fd_pr__nfet_01v8_lvt w=3.84 l=0.45 ad=1.1136 as=1.1136 pd=8.26  ps=8.26
XQUN srn  vc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=2.4  l=1.8  ad=0.696  as=0.696  pd=5.38  ps=5.38
XQK  pg   vcn  qd   vss  sky130_fd_pr__nfet_01v8_lvt w=2.4  l=1.2  ad=0.696  as=0.696  pd=5.38  ps=5.38  m=16 mult=16  $ XSCP's density
XQC  pg   vcp  qs   vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=1.2  ad=2.32   as=2.32   pd=16.58 ps=16.58 m=4  mult=4   $ XPCP's density
XQS  qs   pg   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=1.2  ad=2.32   as=2.32   pd=16.58 ps=16.58 m=4  mult=4   $ XPSP's density

*---- NMOS cascode bias ------------------------------------------------------
XBPP vcn  inp  vr   vr   sky130_fd_pr__pfet_01v8_lvt w=12.8 l=0.7  ad=3.712  as=3.712  pd=26.18 ps=26.18 m=3  mult=3   $ 3 input units a half: 6 units' current
XBPN vcn  inn  vr   vr   sky130_fd_pr__pfet_01v8_lvt w=12.8 l=0.7  ad=3.712  as=3.712  pd=26.18 ps=26.18 m=3  mult=3
XBC  vcn  vcn  bs   vss  sky130_fd_pr__nfet_01v8_lvt w=2.4  l=1.2  ad=0.696  as=0.696  pd=5.38  ps=5.38                $ one unit at 24 x the cascodes' density
XBNP bs   inp  sbp  vss  sky130_fd_pr__nfet_01v8_lvt w=3.84 l=0.45 ad=1.1136 as=1.1136 pd=8.26  ps=8.26  m=4  mult=4   $ 4 sink units for 3 units' current: 75 %
XBTP sbp  vc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=2.4  l=1.8  ad=0.696  as=0.696  pd=5.38  ps=5.38  m=3  mult=3   $ 3 triode units: source at the sinks' level
XBNN bs   inn  sbn  vss  sky130_fd_pr__nfet_01v8_lvt w=3.84 l=0.45 ad=1.1136 as=1.1136 pd=8.26  ps=8.26  m=4  mult=4
XBTN sbn  vc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=2.4  l=1.8  ad=0.696  as=0.696  pd=5.38  ps=5.38  m=3  mult=3

*---- PMOS cascode bias ------------------------------------------------------
XCNP vcp  inp  scp  vss  sky130_fd_pr__nfet_01v8_lvt w=3.84 l=0.45 ad=1.1136 as=1.1136 pd=8.26  ps=8.26  m=2  mult=2   $ 2 sink units a half: 4 units' current
XCTP scp  vc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=2.4  l=1.8  ad=0.696  as=0.696  pd=5.38  ps=5.38  m=2  mult=2
XCNN vcp  inn  scn  vss  sky130_fd_pr__nfet_01v8_lvt w=3.84 l=0.45 ad=1.1136 as=1.1136 pd=8.26  ps=8.26  m=2  mult=2
XCTN scn  vc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=2.4  l=1.8  ad=0.696  as=0.696  pd=5.38  ps=5.38  m=2  mult=2
XCC  vcp  vcp  cs   vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=1.2  ad=2.32   as=2.32   pd=16.58 ps=16.58               $ one unit at 4 x the cascodes' density
XCS  cs   pg   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=1.2  ad=2.32   as=2.32   pd=16.58 ps=16.58 m=5  mult=5   $ 5 source units for 4 units' current: 80 %
.ends neeca_outmir
