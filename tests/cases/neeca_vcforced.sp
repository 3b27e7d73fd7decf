*==============================================================================
* neeca_vcforced.sp                    deliberate test bug, vc forced to a rail
*==============================================================================
* Deliberate test bug. The top of cells/neeca.sp with one source added that ramps vc to
* {vcfrac} * {vdd} with the supply, so the tuning loop cannot regulate and the start-up bench
* must fail its replica row. tests/test_startup_post.py checks that the copy is current.

.subckt neeca inp inn outp outn iref b0 b1 b2 b3 b4 b5 b6 b7 vdd vss
* pole 1: X1 is the input node; O2 is the spare (vc2 = vss: off), its drains on sp1p/sp1n
XP1 inp inn x2n x2p sp1p sp1n vc vss vx cm1 cm1 vdd vss neeca_int_end
* pole 2: O1 back to X1 straight, O2 to X3 crossed
XP2 x2p x2n inp inn x3n x3p vc vx cm2 cm2 vdd vss neeca_int_mid
* pole 3: O1 back to X2 straight, O2 to the output mirror
XP3 x3p x3n x2p x2n xop xon vc vc vx cm3 cm3 vdd vss neeca_int_end
* output mirror, gain 2, into the ADC driver's input
XOM xop xon outp outn vc vdd vss neeca_outmir
* tuning: DAC and gm-replica loop
XDAC iref b0 b1 b2 b3 b4 b5 b6 b7 idac vdd vss neeca_dac
XTUNE iref idac vc vx vdd vss neeca_tune
* ---- ideal wire-load estimates (schematic only; a drawn block drops them) ----
* vc runs to every triode gate of the four blocks: about 1.5 mm of metal 2 at 0.2 fF/um
CWVC vc vss 0.3p
* vx runs to the three CMFBs: about 0.5 mm
CWVX vx vss 0.1p
* pole-to-pole links (X nodes and the output mirror's inputs): about 0.2 mm each
CWX2P x2p vss 40f
CWX2N x2n vss 40f
CWX3P x3p vss 40f
CWX3N x3n vss 40f
CWXOP xop vss 40f
CWXON xon vss 40f
CWX1P inp vss 40f
CWX1N inn vss 40f
*---- deliberate test bug -----------------------------------------------------
* An ideal source forces vc and overrides neeca_tune's output stage.
VFORCE vc vss pwl(0 0 1u {vcfrac*vdd})
.ends neeca
