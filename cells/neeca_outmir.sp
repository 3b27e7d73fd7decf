*==============================================================================
* neeca_outmir.sp                output mirror, gain 65/28 and 69/28
*==============================================================================
* Each half's input is a complementary diode on vr. Its NMOS half is mirrored by
* sinks into its own output, its PMOS half folds 1:1 into a second NMOS diode and
* is mirrored from there into the opposite output. Nothing on vr faces an output.
* Both NMOS diodes are cascoded on vcn as the sinks are, so each stands at the
* sinks' Vds and the sinks copy its current and conductance at every code. A plain
* diode stood at its own Vgs (0.4-0.6 V) against the sinks' 0.14-0.29 V, and the
* short sinks then carried 4-10 % less than the ratio, least at high codes: the
* gain rose 0.43-0.49 dB from the 1.5 MHz to the 6 MHz code.
* The PMOS's gds is not copied (the input PMOS is a diode at Vds = Vsg, the fold
* PMOS drives a diode), so the PMOS path runs 5-10 % below the NMOS path, and the
* gain would follow the PMOS's share of the signal, 50-70 %, which rises with the
* code. The fold sinks take 69 units against the sinks' 65 to make up 6 % of it.
* A PMOS cascode does not fit, since vr - X_m is about 0.2 V at ff_hot, low codes.
* The ratio is set in quarter units (0.13 dB a step) from .ac of the whole filter.
* The PMOS sources from vdd copy a replica of one output's sinks. The PMOS sources
* and all cascodes are long (L 1.2), because their gates are off X_m. The cascode
* gates come from replicas held at 70-80 % of their saturated current, under a
* diode at several times the cascodes' current density.
* A DC current at X_m (pole 3's O2 under mismatch: up to 9.9 uA, slow corners)
* moves the split between the PMOS and NMOS diodes, but hardly their mean. Each bias
* branch is therefore fed from pg, as the sources are, and copies half of its
* replica from the input diode and half from the fold diode, each half on its own
* triode units, so that both see the mean. A branch fed from X_m's PMOS or copying
* one diode alone follows the split: 6 uA drawn out lifts vcn until the input
* cascodes leave saturation, and 12 uA pushed in starves vcp and the sources.
.subckt neeca_outmir inp inn outp outn vc vr vdd vss

*---- half p: input diode on X_m+ --------------------------------------------
XIPP inp  inp  vr   vr   sky130_fd_pr__pfet_01v8_lvt w=13   l=0.85 ad=3.77   as=3.77   pd=26.58 ps=26.58 m=7   mult=7    $ 7 units; L 0.85: gds 2-5 % of gm
XICP inp  vcn  dip  vss  sky130_fd_pr__nfet_01v8_lvt w=2.4  l=1.2  ad=0.696  as=0.696  pd=5.38  ps=5.38  m=28  mult=28   $ cascode at the sinks' density: XIN at their Vds
XINP dip  inp  sip  vss  sky130_fd_pr__nfet_01v8_lvt w=1.92 l=0.45 ad=0.5568 as=0.5568 pd=4.42  ps=4.42  m=28  mult=28   $ 28 quarter units, the ratio's base
XITP sip  vc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.6  l=1.8  ad=0.174  as=0.174  pd=1.78  ps=1.78  m=28  mult=28   $ 0.6 um a unit: triode margin above S1's

*---- half p: sink into outp -------------------------------------------------
XSNP dsp  inp  ssp  vss  sky130_fd_pr__nfet_01v8_lvt w=1.92 l=0.45 ad=0.5568 as=0.5568 pd=4.42  ps=4.42  m=65  mult=65   $ 65 input units: the ratio
XSTP ssp  vc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.6  l=1.8  ad=0.174  as=0.174  pd=1.78  ps=1.78  m=65  mult=65   $ 65 triode units
XSCP outp vcn  dsp  vss  sky130_fd_pr__nfet_01v8_lvt w=2.4  l=1.2  ad=0.696  as=0.696  pd=5.38  ps=5.38  m=65  mult=65   $ cascode at 1/24 of XBC's density

*---- half p: fold into outn -------------------------------------------------
XFPP fap  inp  vr   vr   sky130_fd_pr__pfet_01v8_lvt w=13   l=0.85 ad=3.77   as=3.77   pd=26.58 ps=26.58 m=7   mult=7    $ 1:1 with XIP: its drain sits at X_m
XFCP fap  vcn  dfp  vss  sky130_fd_pr__nfet_01v8_lvt w=2.4  l=1.2  ad=0.696  as=0.696  pd=5.38  ps=5.38  m=28  mult=28   $ as XIC
XFDP dfp  fap  sfp  vss  sky130_fd_pr__nfet_01v8_lvt w=1.92 l=0.45 ad=0.5568 as=0.5568 pd=4.42  ps=4.42  m=28  mult=28   $ the input NMOS's twin
XFTP sfp  vc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.6  l=1.8  ad=0.174  as=0.174  pd=1.78  ps=1.78  m=28  mult=28
XFSP fkp  fap  sgp  vss  sky130_fd_pr__nfet_01v8_lvt w=1.92 l=0.45 ad=0.5568 as=0.5568 pd=4.42  ps=4.42  m=69  mult=69   $ 69: 69/65 makes up the PMOS path's gds loss
XFUP sgp  vc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.6  l=1.8  ad=0.174  as=0.174  pd=1.78  ps=1.78  m=69  mult=69
XFKP outn vcn  fkp  vss  sky130_fd_pr__nfet_01v8_lvt w=2.4  l=1.2  ad=0.696  as=0.696  pd=5.38  ps=5.38  m=69  mult=69   $ as XSC

*---- half p: source into outp -----------------------------------------------
XPSP psp  pg   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=1.2  ad=1.16   as=1.16   pd=8.58  ps=8.58  m=67  mult=67   $ two units' DC a unit: both sinks of outp
XPCP outp vcp  psp  vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=1.2  ad=1.16   as=1.16   pd=8.58  ps=8.58  m=67  mult=67   $ cascode at 1/4 of XCC's density

*---- half n: input diode on X_m- --------------------------------------------
XIPN inn  inn  vr   vr   sky130_fd_pr__pfet_01v8_lvt w=13   l=0.85 ad=3.77   as=3.77   pd=26.58 ps=26.58 m=7   mult=7    $ twin of the half-p device
XICN inn  vcn  din  vss  sky130_fd_pr__nfet_01v8_lvt w=2.4  l=1.2  ad=0.696  as=0.696  pd=5.38  ps=5.38  m=28  mult=28
XINN din  inn  sin  vss  sky130_fd_pr__nfet_01v8_lvt w=1.92 l=0.45 ad=0.5568 as=0.5568 pd=4.42  ps=4.42  m=28  mult=28
XITN sin  vc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.6  l=1.8  ad=0.174  as=0.174  pd=1.78  ps=1.78  m=28  mult=28

*---- half n: sink into outn -------------------------------------------------
XSNN dsn  inn  ssn  vss  sky130_fd_pr__nfet_01v8_lvt w=1.92 l=0.45 ad=0.5568 as=0.5568 pd=4.42  ps=4.42  m=65  mult=65   $ twin of the half-p device
XSTN ssn  vc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.6  l=1.8  ad=0.174  as=0.174  pd=1.78  ps=1.78  m=65  mult=65
XSCN outn vcn  dsn  vss  sky130_fd_pr__nfet_01v8_lvt w=2.4  l=1.2  ad=0.696  as=0.696  pd=5.38  ps=5.38  m=65  mult=65

*---- half n: fold into outp -------------------------------------------------
XFPN fan  inn  vr   vr   sky130_fd_pr__pfet_01v8_lvt w=13   l=0.85 ad=3.77   as=3.77   pd=26.58 ps=26.58 m=7   mult=7    $ twin of the half-p device
XFCN fan  vcn  dfn  vss  sky130_fd_pr__nfet_01v8_lvt w=2.4  l=1.2  ad=0.696  as=0.696  pd=5.38  ps=5.38  m=28  mult=28
XFDN dfn  fan  sfn  vss  sky130_fd_pr__nfet_01v8_lvt w=1.92 l=0.45 ad=0.5568 as=0.5568 pd=4.42  ps=4.42  m=28  mult=28
XFTN sfn  vc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.6  l=1.8  ad=0.174  as=0.174  pd=1.78  ps=1.78  m=28  mult=28
XFSN fkn  fan  sgn  vss  sky130_fd_pr__nfet_01v8_lvt w=1.92 l=0.45 ad=0.5568 as=0.5568 pd=4.42  ps=4.42  m=69  mult=69
XFUN sgn  vc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.6  l=1.8  ad=0.174  as=0.174  pd=1.78  ps=1.78  m=69  mult=69
XFKN outp vcn  fkn  vss  sky130_fd_pr__nfet_01v8_lvt w=2.4  l=1.2  ad=0.696  as=0.696  pd=5.38  ps=5.38  m=69  mult=69

*---- half n: source into outn -----------------------------------------------
XPSN psn  pg   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=1.2  ad=1.16   as=1.16   pd=8.58  ps=8.58  m=67  mult=67   $ twin of the half-p device
XPCN outn vcp  psn  vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=1.2  ad=1.16   as=1.16   pd=8.58  ps=8.58  m=67  mult=67

*---- replica of one output's sinks ------------------------------------------
* One sink and one fold sink of four units a half, so the signal cancels and qd
* carries 16/134 of an output's DC at the sinks' drain voltage.
XQNP qd   inp  sqp  vss  sky130_fd_pr__nfet_01v8_lvt w=1.92 l=0.45 ad=0.5568 as=0.5568 pd=4.42  ps=4.42  m=4   mult=4    $ one full unit of the sink
XQTP sqp  vc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.6  l=1.8  ad=0.174  as=0.174  pd=1.78  ps=1.78  m=4   mult=4
XQFP qd   fap  srp  vss  sky130_fd_pr__nfet_01v8_lvt w=1.92 l=0.45 ad=0.5568 as=0.5568 pd=4.42  ps=4.42  m=4   mult=4    $ one full unit of the fold sink
XQUP srp  vc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.6  l=1.8  ad=0.174  as=0.174  pd=1.78  ps=1.78  m=4   mult=4
XQNN qd   inn  sqn  vss  sky130_fd_pr__nfet_01v8_lvt w=1.92 l=0.45 ad=0.5568 as=0.5568 pd=4.42  ps=4.42  m=4   mult=4
XQTN sqn  vc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.6  l=1.8  ad=0.174  as=0.174  pd=1.78  ps=1.78  m=4   mult=4
XQFN qd   fan  srn  vss  sky130_fd_pr__nfet_01v8_lvt w=1.92 l=0.45 ad=0.5568 as=0.5568 pd=4.42  ps=4.42  m=4   mult=4
XQUN srn  vc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.6  l=1.8  ad=0.174  as=0.174  pd=1.78  ps=1.78  m=4   mult=4
XQK  pg   vcn  qd   vss  sky130_fd_pr__nfet_01v8_lvt w=2.4  l=1.2  ad=0.696  as=0.696  pd=5.38  ps=5.38  m=16  mult=16   $ XSC's density
XQC  pg   vcp  qs   vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=1.2  ad=1.16   as=1.16   pd=8.58  ps=8.58  m=8   mult=8    $ XPC's density
XQS  qs   pg   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=1.2  ad=1.16   as=1.16   pd=8.58  ps=8.58  m=8   mult=8    $ XPS's density

*---- NMOS cascode bias ------------------------------------------------------
XBS  bq   pg   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=1.2  ad=1.16   as=1.16   pd=8.58  ps=8.58  m=11  mult=11   $ 11 source units: 22 units' current, vcn 0.84 V at ss_cold
XBK  vcn  vcp  bq   vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=1.2  ad=1.16   as=1.16   pd=8.58  ps=8.58  m=11  mult=11   $ cascode at XPC's density: XBS at XPS's Vds
XBC  vcn  vcn  bs   vss  sky130_fd_pr__nfet_01v8_lvt w=2.4  l=1.2  ad=0.696  as=0.696  pd=5.38  ps=5.38                    $ one unit at 22 x the cascodes' density
XBNP bs   inp  sbp  vss  sky130_fd_pr__nfet_01v8_lvt w=1.92 l=0.45 ad=0.5568 as=0.5568 pd=4.42  ps=4.42  m=8   mult=8    $ 32 units in all for 22 units' current: 70 %
XBTP sbp  vc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.6  l=1.8  ad=0.174  as=0.174  pd=1.78  ps=1.78  m=6   mult=6    $ 6 triode units: source at the sinks' level
XBFP bs   fap  sfb  vss  sky130_fd_pr__nfet_01v8_lvt w=1.92 l=0.45 ad=0.5568 as=0.5568 pd=4.42  ps=4.42  m=8   mult=8    $ the fold diode's half
XBUP sfb  vc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.6  l=1.8  ad=0.174  as=0.174  pd=1.78  ps=1.78  m=6   mult=6    $ own triode units, as the fold diode's
XBNN bs   inn  sbn  vss  sky130_fd_pr__nfet_01v8_lvt w=1.92 l=0.45 ad=0.5568 as=0.5568 pd=4.42  ps=4.42  m=8   mult=8    $ twin of the half-p device
XBTN sbn  vc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.6  l=1.8  ad=0.174  as=0.174  pd=1.78  ps=1.78  m=6   mult=6
XBFN bs   fan  sfc  vss  sky130_fd_pr__nfet_01v8_lvt w=1.92 l=0.45 ad=0.5568 as=0.5568 pd=4.42  ps=4.42  m=8   mult=8
XBUN sfc  vc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.6  l=1.8  ad=0.174  as=0.174  pd=1.78  ps=1.78  m=6   mult=6

*---- PMOS cascode bias ------------------------------------------------------
XCNP vcp  inp  scp  vss  sky130_fd_pr__nfet_01v8_lvt w=1.92 l=0.45 ad=0.5568 as=0.5568 pd=4.42  ps=4.42  m=4   mult=4    $ 16 units in all: 16 units' current
XCTP scp  vc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.6  l=1.8  ad=0.174  as=0.174  pd=1.78  ps=1.78  m=4   mult=4    $ 4 triode units: source at the sinks' level
XCGP vcp  fap  sgc  vss  sky130_fd_pr__nfet_01v8_lvt w=1.92 l=0.45 ad=0.5568 as=0.5568 pd=4.42  ps=4.42  m=4   mult=4    $ the fold diode's half, as in pg's replica
XCUP sgc  vc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.6  l=1.8  ad=0.174  as=0.174  pd=1.78  ps=1.78  m=4   mult=4    $ own triode units
XCNN vcp  inn  scn  vss  sky130_fd_pr__nfet_01v8_lvt w=1.92 l=0.45 ad=0.5568 as=0.5568 pd=4.42  ps=4.42  m=4   mult=4    $ twin of the half-p device
XCTN scn  vc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.6  l=1.8  ad=0.174  as=0.174  pd=1.78  ps=1.78  m=4   mult=4
XCGN vcp  fan  sgd  vss  sky130_fd_pr__nfet_01v8_lvt w=1.92 l=0.45 ad=0.5568 as=0.5568 pd=4.42  ps=4.42  m=4   mult=4
XCUN sgd  vc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.6  l=1.8  ad=0.174  as=0.174  pd=1.78  ps=1.78  m=4   mult=4
XCC  vcp  vcp  cs   vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=1.2  ad=1.16   as=1.16   pd=8.58  ps=8.58  m=2   mult=2    $ two units at 4 x the cascodes' density
XCS  cs   pg   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=1.2  ad=1.16   as=1.16   pd=8.58  ps=8.58  m=10  mult=10   $ 10 source units for 8 units' current: 80 %

*---- start-up of the NMOS cascode bias --------------------------------------
* With vcn low the diodes' and the replica's cascodes are off, pg rises towards
* vdd and the vcn branch, fed from pg, carries nothing: a zero-current state that
* holds at full supply, with X_m near vr - |Vtp|. The start-up senses the sources'
* current, not a voltage: XUS copies eight source units (16 sink units' DC) into
* su against four sink units, one on each input and fold diode, which see their
* mean as the bias branches do. In operation XUS wins and su sits 19-45 mV below
* vdd, so XUK is off; with the sources off the sink units pull su to vss and XUK
* lifts vcn with 3-10 uA until the cascodes conduct and pg draws current again.
XUS  su   pg   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=1.2  ad=1.16   as=1.16   pd=8.58  ps=8.58  m=8   mult=8    $ 8 source units: 4 x the sink units' current
XUNP su   inp  sup  vss  sky130_fd_pr__nfet_01v8_lvt w=1.92 l=0.45 ad=0.5568 as=0.5568 pd=4.42  ps=4.42                    $ one input unit
XUTP sup  vc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.6  l=1.8  ad=0.174  as=0.174  pd=1.78  ps=1.78                    $ its own triode unit
XUFP su   fap  suf  vss  sky130_fd_pr__nfet_01v8_lvt w=1.92 l=0.45 ad=0.5568 as=0.5568 pd=4.42  ps=4.42                    $ one fold unit: the mean
XUUP suf  vc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.6  l=1.8  ad=0.174  as=0.174  pd=1.78  ps=1.78                    $ its own triode unit
XUNN su   inn  sun  vss  sky130_fd_pr__nfet_01v8_lvt w=1.92 l=0.45 ad=0.5568 as=0.5568 pd=4.42  ps=4.42                    $ twin of the half-p device
XUTN sun  vc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.6  l=1.8  ad=0.174  as=0.174  pd=1.78  ps=1.78
XUFN su   fan  sug  vss  sky130_fd_pr__nfet_01v8_lvt w=1.92 l=0.45 ad=0.5568 as=0.5568 pd=4.42  ps=4.42
XUUN sug  vc   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.6  l=1.8  ad=0.174  as=0.174  pd=1.78  ps=1.78
XUK  vcn  su   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42  ps=1.42                    $ standard Vt, long: 3-10 uA while su is low
.ends neeca_outmir
