*==============================================================================
* neeca_vcforced.sp                    deliberate test bug, vc forced to a rail
*==============================================================================
* Deliberate test bug. The top of cells/neeca.sp with one source added that ramps vc to
* {vcfrac} * {vdd} with the supply, so the tuning loop cannot regulate and the start-up bench
* must fail its replica row. tests/test_startup_post.py checks that the copy is current.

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
*---- deliberate test bug -----------------------------------------------------
* An ideal source forces vc and overrides neeca_tune's output stage.
VFORCE vc vss pwl(0 0 1u {vcfrac*vdd})
.ends neeca
