*==============================================================================
* model_rig.inc                    block runs for the model's parameters
*==============================================================================
* Follows benches/model_bias.inc in the deck. The blocks share no AC path, so one
* .ac reads every drive at once. Outputs sit in sources at the level of the next node.
*   A  end pole as pole 3: differential current into X, O1 and O2 held at vx
*   B  end pole as pole 1: the same, O2 off (vc2 = vss) and left open
*   C  middle pole: the same, with 10 kOhm across X at DC only (its own DM
*      conductance is near zero and can be negative, so alone it would latch)
*   D  end pole: differential AC voltage on O1, X at AC ground (output admittance)
*   E  output mirror: differential current into X_m, outputs held at vdd/2
*   F  output mirror: differential AC voltage on the outputs, X_m at AC ground
*   G  end pole: common-mode current into X, CMFB open above 1 Hz (C_X, g_cm)
*   H  middle pole: the same

*---- A: end pole as pole 3 ---------------------------------------------------
XA    ap   an   ao1p ao1n ao2p ao2n vcb vcb vxb acm acm iref vrb vdd 0 neeca_int_end
IA    an   ap   dc 0 ac 1
VA1P  ao1p vxb  dc 0
VA1N  ao1n vxb  dc 0
VA2P  ao2p vxb  dc 0
VA2N  ao2n vxb  dc 0

*---- B: end pole as pole 1 ---------------------------------------------------
XB    bp   bn   bo1p bo1n bo2p bo2n vcb 0   vxb bcm bcm iref vrb vdd 0 neeca_int_end
IB    bn   bp   dc 0 ac 1
VB1P  bo1p vxb  dc 0
VB1N  bo1n vxb  dc 0

*---- C: middle pole ----------------------------------------------------------
XC    cp   cn   co1p co1n co2p co2n vcb     vxb ccm ccm iref vrb vdd 0 neeca_int_mid
IC    cn   cp   dc 0 ac 1
RCX   cp   cl   10k
LCX   cl   cn   1meg
VC1P  co1p vxb  dc 0
VC1N  co1n vxb  dc 0
VC2P  co2p vxb  dc 0
VC2N  co2n vxb  dc 0

*---- D: end-pole output admittance -------------------------------------------
XD    dp   dn   do1p do1n do2p do2n vcb vcb vxb dcm dcm iref vrb vdd 0 neeca_int_end
CDP   dp   0    1
CDN   dn   0    1
VD1P  do1p vxb  dc 0 ac 0.5
VD1N  do1n vxb  dc 0 ac 0.5 180
VD2P  do2p vxb  dc 0
VD2N  do2n vxb  dc 0

*---- E: output mirror --------------------------------------------------------
XE    ep   en   eop  eon  vcb vrb vdd 0 neeca_outmir
IE    en   ep   dc 0 ac 1
VEP   eop  vmid dc 0
VEN   eon  vmid dc 0

*---- F: mirror output admittance ---------------------------------------------
XF    fp   fn   fop  fon  vcb vrb vdd 0 neeca_outmir
CFP   fp   0    1
CFN   fn   0    1
VFP   fop  vmid dc 0 ac 0.5
VFN   fon  vmid dc 0 ac 0.5 180

*---- G: end pole in common mode, CMFB open -----------------------------------
XG    gp   gn   go1p go1n go2p go2n vcb vcb vxb gcmo gcmi iref vrb vdd 0 neeca_int_end
LG    gcmo gcmi 1meg
CG    gcmi 0    1
IGP   0    gp   dc 0 ac 1
IGN   0    gn   dc 0 ac 1
VG1P  go1p vxb  dc 0
VG1N  go1n vxb  dc 0
VG2P  go2p vxb  dc 0
VG2N  go2n vxb  dc 0

*---- H: middle pole in common mode, CMFB open --------------------------------
XH    hp   hn   ho1p ho1n ho2p ho2n vcb     vxb hcmo hcmi iref vrb vdd 0 neeca_int_mid
LH    hcmo hcmi 1meg
CH    hcmi 0    1
IHP   0    hp   dc 0 ac 1
IHN   0    hn   dc 0 ac 1
VH1P  ho1p vxb  dc 0
VH1N  ho1n vxb  dc 0
VH2P  ho2p vxb  dc 0
VH2N  ho2n vxb  dc 0
