*==============================================================================
* model_dc.inc                  DC sweeps for the model's cubic terms
*==============================================================================
* Follows benches/model_bias.inc in the deck: blocks A and E of model_rig.inc
* alone, so that each point of a DC sweep of IA or IE solves a small circuit.

*---- A: end pole as pole 3 ---------------------------------------------------
XA    ap   an   ao1p ao1n ao2p ao2n vcb vcb vxb acm acm iref vrb vdd 0 neeca_int_end
IA    an   ap   dc 0 ac 1
VA1P  ao1p vxb  dc 0
VA1N  ao1n vxb  dc 0
VA2P  ao2p vxb  dc 0
VA2N  ao2n vxb  dc 0

*---- E: output mirror --------------------------------------------------------
XE    ep   en   eop  eon  vcb vrb vdd 0 neeca_outmir
IE    en   ep   dc 0 ac 1
VEP   eop  vmid dc 0
VEN   eon  vmid dc 0
