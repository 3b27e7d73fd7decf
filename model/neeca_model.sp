*==============================================================================
* neeca_model.sp                     NEECA filter on the Verilog-A model
*==============================================================================
* The ladder of cells/neeca.sp on the model's blocks: the same crossings, the
* same wire loads. Signal only: every node rests at 0 V. Needs neeca_int.osdi
* (pre_osdi) and the .model cards of one corner (benches/model.py writes them):
* int_p1, int_mid, int_p3, mir, tune. code is the static 8-bit code (0-255).
.subckt neeca_model inp inn outp outn code=153

*---- poles -------------------------------------------------------------------
NP1   inp  inn  x2n  x2p  sp1p sp1n vc int_p1       $ pole 1, O2 off
NP2   x2p  x2n  inp  inn  x3n  x3p  vc int_mid
NP3   x3p  x3n  x2p  x2n  xop  xon  vc int_p3

*---- output mirror -----------------------------------------------------------
NOM   xop  xon  outp outn vc   mir

*---- tuning: code to vc ------------------------------------------------------
NT    vc   tune code={code}

*---- wire loads, as in cells/neeca.sp ----------------------------------------
CWXOP xop  0    40f
CWXON xon  0    40f
.ends neeca_model
