# NEECA design failures

NEECA is a fully differential third-order 0.5 dB Chebyshev current-mode low-pass filter on
SKY130, tuned from 1.5 to 6 MHz by an 8-bit code. This record keeps the failures met while it
was designed, with the cause and the fix of each. Entries are numbered through the whole
record, so that a number names one entry. Every figure is schematic and names its run. The
passband gains of bench tone in entries 1 and 6 are magnitudes of the fundamental, as the bench
measured them before its gain became the part in phase with the input.

## 1 Integrators and output mirror

The blocks are `neeca_int_end`, `neeca_int_mid` and `neeca_outmir`.

### 1. Pole 2 was lossy

**Failure.** Pole 2 had a residual conductance of 31 % of g, and the passband gain was about
-3.2 dB.

**Cause.** The first stacks used pfet_01v8_lvt 24/0.35, whose gds is 10 % of its gm at 35 uA
because of DIBL at short L. Pole 2's X carries four such drains (S1, S2 and the O1 stacks of
poles 1 and 3), which S2 at 1.05 x S1 could not cancel. This was found by .ac of pole 2 with
its neighbours' X held (tt, vc 1.17 V).

**Fix.** Every stack uses a PMOS of 68/1 (gds/gm 1.6 %), and S2 = 1.07 x S1 in every device.
Pole 2's residual was then +0.38 % of g (bench pole2, tt, code 180), and the passband gain
-0.61 dB (bench tone, tt).

### 2. The output current was read twice too large

**Failure.** The output current was read as twice the differential current (+6 dB).

**Cause.** A first bench read (v(outp) - v(outn)) / 1 kOhm, the sum of both sides' currents,
against an input loop current.

**Fix.** The output current is i_out = (v(outp) - v(outn)) / 2 kOhm, the loop current of the
output pair, in neeca/bench.py and in every deck. The gain at 100 kHz is then -0.4 dB, which is
the mixer's 100 kOhm against 1/g = 2.5 kOhm (-0.42 dB), as expected.

### 3. The triode devices saturate at the 1.5 MHz setting (open)

**Failure.** In bench trim at tt the smallest triode margin (vc - Vth - Vds) is +231 mV at the
6 MHz code and -412 mV at the 1.5 MHz code. At ff_cold and ff_hot it is negative at both codes
(-247/-693 and -57/-816 mV) in the whole signoff run with the final cells. It was first seen
as +233/-441 mV with the first CMFB.

**Cause.** With the stack current programmed, the supply left over drops across the triode
device. One size cannot keep it in triode from ss_cold at 6 MHz to tt at 1.5 MHz. The filter
still works there, because the tuning loop holds g and every other row at tt is met, but the
triode operation of the technique is lost.

**Fix.** Open. The rows triode_margin_6m and triode_margin_1m5 hold it (pending). The planned
fix is a PMOS header over the stacks, regulated by a second replica loop to a triode Vds near
0.15 V. It needs a regulated rail port on every stack block.

### 4. The 6 MHz setting is out of reach at ss_hot (open)

**Failure.** In bench trim at ss_hot, code 254 gives 5.25 MHz (12.6 % short) with vc at
1.607 V of 1.62 V.

**Cause.** At 85 C and the slow corner, the stack's g at vc near vdd (about 0.47 mS) is below
what 6 MHz needs with the MIM at its high corner.

**Fix.** Open. The row edge_6m at ss_hot is pending. The fix is more triode conductance, or a
lower g (smaller C) together with the header of entry 3.

Attempt 1 (recorded, not kept) made every triode and trim device 1.4 x wider (1.75/4). In the
whole signoff run edge_6m was met at all five corners (ss_hot code 215, 0.24 %),
mismatch_edge_6m had 2 of 100 samples out (from 51), and start-up at ss_cold, code 255 was met
(8.6 us, 0.4 %). The triode margin at tt, 6 MHz fell to +92 mV, however, and pole 2's CMFB
phase margin at ss_cold, code 16 fell to 11 deg (pole 3 23 deg, ff_cold pole 2 37 deg). The
bench's T showed |T| flat near 0 dB from 50 to 600 kHz. Above the crossover of the slower loops
of poles 1 and 3, the common mode of X2 loses its restoring conductance (the neutral mode), and
pole 2's plant gain rises as its amplifier's gain falls. Cc = 6 pF restored 110-141 deg there
but slowed start-up at code 16 beyond 20 us (tt 27.6 us), because the stage-2 current at
code 16 is about 0.4 uA into the Miller capacitor. The bandwidths of the CMFB loops must be set
together before the triode devices can grow.

### 5. Pole 2's residual left its budget at ff_hot

**Failure.** Pole 2's residual left the +-2 % budget at ff_hot (+2.41 %).

**Cause.** With S2 = 1.07 x S1, set at tt, the residual spread from -0.88 % (ff_cold) to
+2.41 % (ff_hot) over the corners (signoff run, bench pole2). The drain conductances that S2
cancels move with the corner.

**Fix.** S2 = 1.078 x S1 centres the spread, from -1.64 % (ff_cold) to +1.67 % (ff_hot), with
tt at -0.38 % (signoff sim, each corner).

### 6. The passband gain was -1.09 dB at ss_cold

**Failure.** The passband gain was -1.09 dB at ss_cold.

**Cause.** The loss was isolated by .ac at 10 kHz of the whole filter (ss_cold, code 210). The
mixer's 100 kOhm took 0.17 dB, and pole 2's residual (+1.55 %) put X3 1.9 % below X1. The
output mirror's current gain was 1.96 (2.04 at tt, 2.12 at ff_cold), because the drains of the
input and output stacks sit at different voltages. Each end pole's S1 also conducts its own and
its loads' gds besides the gm that its mirrors copy.

**Fix.** The output mirror's output stack is 2.06 x its input (3 % over 2), with S2 recentred
(entry 5). The gain is now -0.80 dB at ss_cold, -0.32 dB at tt and +0.08 dB at ff_cold (bench
tone, each corner).

## 2 Common-mode feedback

The block is `neeca_cmfb`.

### 7. The CMFB loops barely regulated

**Failure.** The loop gain was near 0 dB. At DC it was -1 to +5 dB at tt (bench cmfb), CM(X) - vx
was -18 to -19 mV at code 16, and at ss_cold, code 255 the loop was gone (-14 dB).

**Cause.** The first neeca_cmfb was one stage (an NMOS pair into a PMOS mirror) driving a trim
device of a fifth of the bottom. The bottom's gate moves X by only about 0.2 V/V, so cmi moved
CM(X) by about 0.04 V/V.

**Fix.** A second stage was added (a PMOS common source onto cmo, its sink mirrored from
stage 1), with Miller compensation.

### 8. With two stages the output railed at code 16

**Failure.** The output went to its rail at code 16 (loop gain -73 dB).

**Cause.** Two causes were found from the operating point at tt, code 16. The sense pair (two
W = 2 devices) and the reference device (one W = 4) differed by 4 mV in Vt, because the models
bin by width. A trim of a fifth of the bottom moves X by only a fifth of I_B/g, about 5 mV in
weak inversion, which is less than that offset.

**Fix.** The reference half is two W = 2 devices (one geometry), and the trim device equals the
main one (half the bottom). CM(X) - vx is now 0.03 mV at code 16 and 0.3 mV at code 255 (tt).

### 9. The phase margin was 4-16 deg at code 16

**Failure.** The phase margin was 4-16 deg at code 16.

**Cause.** In weak inversion the loop gain rose to 57 dB, with its crossover (1.7 MHz) near the
X node's own pole (g over about 1.8 pF, about 4 MHz at code 16).

**Fix.** Cc = 3 pF with a nulling resistor gives 82-111 deg at code 16 and 117-145 deg at
code 255 at tt. At every corner the worst is 70 deg (pole 2, ss_cold, code 16, signoff run).
The bench's .ac now starts at 1 Hz, below the dominant pole at code 16.

### 10. The first stage-2 sink on vc ran the PMOS stage into triode

**Failure.** The offset was 7 mV (tt, code 255).

**Cause.** A sink gated by vc carried far more than the tail at code 255, with its drain (cmo)
near vc. The common-source PMOS, with cmo 0.15 V below vdd, left saturation.

**Fix.** The sink is mirrored from stage 1 (twice a copy of the reference side's current), and
the PMOS devices run in weak inversion (W/L 8), saturated down to about 0.1 V.

## 3 Tuning generator and DAC

The blocks are `neeca_tune` and `neeca_dac`. The figures are from benches/blocks/tune.py (make
blocks) unless a bench is named.

### 11. Replica A's I_R biased the servo

**Failure.** The servo set g = (I_dac - I_R)/(I_R R), 56 % low at code 16, and the loop could
latch at vc = 0.

**Cause.** With R hung from replica A and I_R = 0.5 uA drawn through it, the two replicas
differed by I_dac - I_R. At vc = 0 the difference of the PMOS diodes' Vsg, n Ut ln(I_dac/I_R),
was 19 mV against I_R R = 20 mV at code 16.

**Fix.** I_R is returned into replica A through a PMOS mirror (XQ1/XQ2), so R costs A nothing.

### 12. The one-sided chord read 9-27 % above the tangent

**Failure.** The third replica's g came out 27 % low at code 16 and 9 % low at 255.

**Cause.** With replica A plain and B sinking I_dac, the loop set the chord over xa..xb. In
weak inversion the stack's I(X) is exponential with a slope voltage near n Ut (35 mV), and
20 mV is not small against it.

**Fix.** The DAC sinks from a PMOS diode, and half mirrors put +I_dac/2 into A and take I_dac/2
from B. The chord is then centred on the plain operating point, with an error of
sinh(x/2)/(x/2) - 1 (about 1.4 %), and vx is R's mid tap, (xa + xb)/2, the plain S1 self-bias.
The cost is about I_dac more supply current.

### 13. A mirror half of a wider diode gave 64 %

**Failure.** A W = 4 um mirror half of a W = 8 um diode gave 64 %, not 50 %.

**Cause.** The kit's models are binned by W, and the two widths fall in different bins.

**Fix.** Every ratio is m = mult = n of one unit geometry (PMOS 4/4, NMOS 2/4, nfet_01v8 1/8
for the iref mirrors).

### 14. The I_R return ran 90 nA short at code 16

**Failure.** The shortfall is an error current on replica A of 10 % of I_dac at code 16.

**Cause.** XQ2 (W/L = 1/8, about 4 uA a square) left saturation at xa = 1.55 V.

**Fix.** XQ2 is W/L = 4/8, in weak inversion and saturated down to a 0.1 V drop.

### 15. Settling at code 255 was slow

**Failure.** The loop's time constant at code 255 was 4 us, and it took 18 us to settle to 1 %.

**Cause.** The plant gain d(xa - xb)/dvc falls 12x from code 16 to 255 (weak to strong
inversion), so with 0.8 pF of Miller capacitance the loop's unity gain at code 255 was 40 kHz.

**Fix.** Cc is 0.4 pF, stage 2 runs at 4 uA (gm6 for the vc pole behind 3 pF), and Rz is
60 kOhm. The unity gain is 830 kHz (PM 65 deg) at code 16 and 73 kHz at 255, and the loop
settles in 3.0 and 6.4 us.

### 16. The stage-2 resize gave a systematic error

**Failure.** The error of g was +4-7 %.

**Cause.** M6 was widened to 24/1 at 4 uA while the mirror load M4 stayed 2/2 at 0.5 uA, so
M6's current density no longer matched M4's. The amplifier carried a systematic offset of about
1 mV against a 21 mV reference.

**Fix.** M3/M4 are 6/4 and M6 is 12/1, a W/L ratio of 8 at a current ratio of 8. The error is
now +0.1 to +2.3 %.

### 17. At ff_hot and low codes g has a floor (open)

**Failure.** Code 16 gives g3 = 11 uS against 48 uS (-77 %), and code 64 is -4.9 %. Codes below
about 40 are not reachable at ff_hot.

**Cause.** At vc = 0 the lvt triode devices leak at ff and 85 C. Replica A cannot absorb
+I_dac/2 at a low code, and the loop rests at vc = 0 with the target unmet.

**Fix.** Open. A larger triode L or regular-Vt triode devices (an integrator-wide change) would
lower the floor. These figures are from the block bench with the first replicas (PMOS 24/0.35).
In the whole filter with the final stacks the startup bench ends 2.2 % off at ff_hot, code 16
(row startup_bias, pending).

### 18. At ss_hot, code 255 the stack is out of headroom (open)

**Failure.** The stack gives 501 uS against 596 uS (-16 %). Code 200 (the 6 MHz code that the
plan puts at ss_hot) holds within -1.3 %.

**Cause.** At 1.62 V and 85 C vc reaches vdd - 0.02 V.

**Fix.** Open. These figures are from the block bench with the first replicas. The whole
filter's startup bench gives 33 % at ss_hot, code 255 (row startup_bias, pending).

### 19. At ff_cold the amplifier offset is about 0.4 mV (open)

**Failure.** The end state's xa - xb differs from I_R R by -2.2 % at code 16, and g errs by
+4.8 %.

**Cause.** The stage-1 gain (about 45 dB) leaves the systematic offset visible against 18 mV of
reference at ff, where R is low.

**Fix.** Open.

### 20. The supply current is above budget (open)

**Failure.** The tuning generator draws about 95 uA at tt, 6 MHz (code about 154).

**Cause.** Two S1 replicas take about 72 uA alone, the centred split about I_dac (8 uA) and the
amplifier 5 uA. The architecture's 60 uA cannot hold two full S1 replicas at 35 uA each.

**Fix.** Open.

## 4 Start-up and offset of the whole filter

The figures are from benches/startup.sp with benches/startup_post.py, and from
benches/offset.sp, run through `signoff sim signoff/neeca.toml` at the corner and code named.
Open entries give their figures as first found, and say so where a later change moved them.

### 21. The poles' common mode sat 125-155 mV below vx

**Failure.** At tt CM(X) - vx was -155 mV at code 16 and -125 mV at 255. Every CMFB ran its
output to the floor of its swing (cmo 0.85 V, above vc = 0.61 V at code 16), and the start-up
bench printed the run length.

**Cause.** neeca_tune's replicas were built on a PMOS of 24/0.35 while the integrators' S1 is
68/1, so the replicas' X stood 125-155 mV above the poles' at the same vc. The trim could not
close the gap.

**Fix.** In neeca_tune the replicas' PMOS is S1's, 68/1. At tt the end state is now within 5 mV
at code 255 and 18-19 mV at code 16.

### 22. At ss_cold, code 255 the tuning loop runs out of vc (open)

**Failure.** vc ends at 1.598 V (vdd 1.62 V), the replicas' difference misses I_R R by +9.2 %
(g low), and settle_us prints the run length (40 us).

**Cause.** The stack at 1.62 V and -40 C cannot carry the current that code 255's g needs
(I_B 27.9 uA).

**Fix.** Open. The row is at code 255, and the 6 MHz code is planned at 230 or below.

### 23. At ff_hot, code 255 vc is at the rail too (open)

**Failure.** vc is 1.915 V (vdd 1.98 V), and the bias error is +5.0 %.

**Cause.** R is low at ff and asks for more g. The triode margin is +715 mV, so the triode
device itself limits.

**Fix.** Open.

### 24. At ff_hot, code 16 the poles' CM sat below vx (open in part)

**Failure.** The poles' CM was 45-48 mV below vx, and the bias error was -2.2 %.

**Cause.** Every main triode device was saturated (margins -0.94 to -1.03 V), and pole 2's S1
carried 6.5 uA against the replicas' 3.0 uA. The trim, then a fifth of the bottom, could not
take the difference back.

**Fix.** The CM part is fixed by the redesign of the CMFB (entries 7-10, half-bottom trim and two
stages), and CM(X) - vx is now 0.04 mV there (signoff run). The bias error (2.17 %, the leakage
floor of the lvt triode devices on g) stays open.

### 25. The triode margin is negative at code 16 at every corner run (open)

**Failure.** The margin is -627 mV at tt, -233 mV at ss_cold and -1032 mV at ff_hot (vc about
0.6 V). At code 255 the devices are in triode (tt +720 mV, ss_cold +921 mV, ff_hot +715 mV).

**Cause.** The main triode devices saturate at low codes, not only at the fast 1.98 V corners
that the plan allows (entry 3, rows triode_margin_*).

**Fix.** Open. With the first CMFB the end values of CM(X) - vx at tt, code 16 (-17.8 and
-19.1 mV) cleared the 20 mV bound by 1-2 mV. With the redesigned CMFB they are 0.03 mV
(signoff run).

### 26. The offset before trim is far above the stretch row (open)

**Failure.** The 3 sigma offset is about 60 % of full scale against 5 % (stretch row). At tt,
code 128, over 30 samples, offset_pct has a sigma of 20.4 % and runs from -34.6 to +51.9 %,
while the nominal run gives 0 (symmetric).

**Cause.** I_B itself spreads from 18.4 to 44.6 uA over the samples (vc 0.99-1.32 V). The
tuning loop's 20 mV reference against the mismatch of its amplifier and mirrors moves g and the
bias of every stack, and the offset of the output current moves with it.

**Fix.** Open.

## 5 The cmfb bench

The bench is benches/cmfb.py with neeca/tian.py.

### 27. A latched CMFB read as a 180 deg margin

**Failure.** A planted sense-sign slip in `neeca_cmfb` (the pair's drains swapped, tt,
code 16) gave pm1..3_deg = 180. The same happened on a `neeca_tune` draft whose replicas did
not match S1 (vx 125 mV above CM(X), every cmo pinned at 0.55 V, T about -30 dB).

**Cause.** .op settles with cmo at a rail, the small-signal T is -48 to -77 dB (at 180 deg),
|T| never reaches 1, and phase_margin reports no crossover as 180. A margin only means
something for a loop that works.

**Fix.** The bench fails a pole whose CM(X) - vx is more than 20 mV at the operating point (the
tolerance of the start-up rows), or whose T at the lowest frequency is not near the positive
real axis. The slip now fails all three poles.

### 28. The code from signoff arrived as a float

**Failure.** `neeca.bench.signoff_env(need_code=True)` took the code of
`signoff sim --at code=16` as garbled.

**Cause.** signoff passes the code as "16.0".

**Fix.** signoff_env accepts an integral float, while a fraction or a code outside 0..255 still
fails, and the cmfb bench uses it. Code 0 (power-down) still fails that bench.
