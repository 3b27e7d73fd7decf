*==============================================================================
* model_bias.inc                bias of the model's block runs
*==============================================================================
* The DAC, tuning generator and rail set vc, vr and vx at the code on vb0-vb7.
* The blocks under test take them through DC copies (1 Ohm, 1 F: AC ground
* above 1 Hz), so that they share no AC path.

*---- supply, reference and code ----------------------------------------------
VSUP  vdd  0    {vdd}
IREF  0    iref 10u
RREF  iref 0    10meg
VB0   b0   0    0
VB1   b1   0    0
VB2   b2   0    0
VB3   b3   0    0
VB4   b4   0    0
VB5   b5   0    0
VB6   b6   0    0
VB7   b7   0    0
XDAC  iref b0 b1 b2 b3 b4 b5 b6 b7 idac irail vdd 0 neeca_dac
XTUNE iref idac vc vc vx vr vdd 0 neeca_tune
XRAIL iref irail vc rg rg vr vdd 0 neeca_rail

*---- DC copies of vc, vr and vx ----------------------------------------------
RFC   vc   vcf  1
CFC   vcf  0    1
EVC   vcb  0    vcf  0 1
RFR   vr   vrf  1
CFR   vrf  0    1
EVR   vrb  0    vrf  0 1
RFX   vx   vxf  1
CFX   vxf  0    1
EVX   vxb  0    vxf  0 1
VMID  vmid 0    {vdd/2}

