*==============================================================================
* ramp.inc                     bench environment ramped from zero
*==============================================================================
* Included after `.param code` by the decks that start NEECA from nothing: the
* supply and the 10 uA reference ramp up in 1 us and the code bits follow the
* supply, with the mixer's and the ADC driver's loads and no input signal.
.param b0={floor(code/1)%2}  b1={floor(code/2)%2}  b2={floor(code/4)%2}   b3={floor(code/8)%2}
.param b4={floor(code/16)%2} b5={floor(code/32)%2} b6={floor(code/64)%2}  b7={floor(code/128)%2}

*---- bench environment, ramped from zero -------------------------------------
VSUP  vsup 0    pwl(0 0 1u {vdd})
RSUP  vsup vdd  0.5
IREF  0    iref pwl(0 0 1u 10u)
RREF  iref 0    10meg
VB0   bs0  0    pwl(0 0 1u {b0*vdd})
RB0   bs0  b0   1k
VB1   bs1  0    pwl(0 0 1u {b1*vdd})
RB1   bs1  b1   1k
VB2   bs2  0    pwl(0 0 1u {b2*vdd})
RB2   bs2  b2   1k
VB3   bs3  0    pwl(0 0 1u {b3*vdd})
RB3   bs3  b3   1k
VB4   bs4  0    pwl(0 0 1u {b4*vdd})
RB4   bs4  b4   1k
VB5   bs5  0    pwl(0 0 1u {b5*vdd})
RB5   bs5  b5   1k
VB6   bs6  0    pwl(0 0 1u {b6*vdd})
RB6   bs6  b6   1k
VB7   bs7  0    pwl(0 0 1u {b7*vdd})
RB7   bs7  b7   1k

*---- mixer, no signal --------------------------------------------------------
RMIX  inp  inn  100k
CMIXP inp  0    1p
CMIXN inn  0    1p

*---- ADC driver's input ------------------------------------------------------
VMID  vmid 0    pwl(0 0 1u {vdd/2})
RLP   outp vmid 1k
RLN   outn vmid 1k
CLP   outp 0    1p
CLN   outn 0    1p

XDUT  inp inn outp outn iref b0 b1 b2 b3 b4 b5 b6 b7 vdd 0 neeca
