*==============================================================================
* neeca.sp                          third-order current-mode channel filter
*==============================================================================
* Signal-flow graph of the doubly terminated ladder (Rs = RL = 1, C1 = C3 = 1.5963,
* L2 = 1.0967). Every stack inverts, so a '+' path is a crossing of the pair:
*   pole 1 O1 -> X2 crossed, pole 2 O1 -> X1 straight, pole 2 O2 -> X3 crossed,
*   pole 3 O1 -> X2 straight, pole 3 O2 -> output mirror straight.
* The CMFB joints (cm1-cm3), the tuning joint (vc) and the rail joint (rg) are
* each one net here, so a bench can break one with a Tian probe.
.subckt neeca inp inn outp outn iref b0 b1 b2 b3 b4 b5 b6 b7 vdd vss

*---- poles -------------------------------------------------------------------
XP1   inp  inn  x2n  x2p  sp1p sp1n vc vss vx cm1 cm1 iref vr vdd vss neeca_int_end
XP2   x2p  x2n  inp  inn  x3n  x3p  vc     vx cm2 cm2 iref vr vdd vss neeca_int_mid
XP3   x3p  x3n  x2p  x2n  xop  xon  vc vc  vx cm3 cm3 iref vr vdd vss neeca_int_end

*---- output mirror -----------------------------------------------------------
XOM   xop  xon  outp outn vc   vr   vdd vss neeca_outmir

*---- tuning and rail ---------------------------------------------------------
XDAC  iref b0 b1 b2 b3 b4 b5 b6 b7 idac irail vdd vss neeca_dac
XTUNE iref idac vc vc vx vr vdd vss neeca_tune
XRAIL iref irail vc rg rg vr vdd vss neeca_rail

*---- wire loads (schematic estimate) -----------------------------------------
* The poles are drawn and extracted, and abut in the assembly, so X1-X3 carry no
* estimate; the rails and the link to the schematic mirror keep theirs.
CWVC  vc   vss 0.3p  $ ideal, about 1.5 mm to every triode gate
CWVR  vr   vss 0.3p  $ ideal, the rail to every stack
CWVX  vx   vss 0.1p  $ ideal, to the three CMFBs
CWXOP xop  vss 40f   $ ideal, pole 3 to the mirror
CWXON xon  vss 40f   $ ideal
.ends neeca
