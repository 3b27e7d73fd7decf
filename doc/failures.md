# NEECA design failures

NEECA is a fully differential third-order 0.5 dB Chebyshev current-mode low-pass filter on
SKY130, tuned from 1.5 to 6 MHz by an 8-bit code. This record keeps the failures met while it
was designed, with the cause and the fix of each. Entries are numbered through the whole record,
so that a number names one entry. Every figure is schematic, model in section 7 or layout in
section 14, and names its run. The passband gains of bench tone in entries 1 and 6 are
magnitudes of the fundamental, as the bench measured them before its gain became the part in
phase with the input.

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

### 3. The triode devices saturate at the 1.5 MHz setting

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

**Status.** Closed by the regulated rail (entry 29 onward): every stack family is in triode at the 1.5 and 6 MHz codes at every corner.

### 4. The 6 MHz setting is out of reach at ss_hot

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

**Status.** Closed by the regulated rail and the new code window: 6 MHz sits at code 202 at ss_hot.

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

### 17. At ff_hot and low codes g has a floor

**Failure.** Code 16 gives g3 = 11 uS against 48 uS (-77 %), and code 64 is -4.9 %. Codes below
about 40 are not reachable at ff_hot.

**Cause.** At vc = 0 the lvt triode devices leak at ff and 85 C. Replica A cannot absorb
+I_dac/2 at a low code, and the loop rests at vc = 0 with the target unmet.

**Fix.** Open. A larger triode L or regular-Vt triode devices (an integrator-wide change) would
lower the floor. These figures are from the block bench with the first replicas (PMOS 24/0.35).
In the whole filter with the final stacks the startup bench ends 2.2 % off at ff_hot, code 16
(row startup_bias, pending).

**Status.** Closed by the regulated rail: the triode devices no longer leak at vc near 0, and start-up at ff_hot, code 16 ends within 0.05 % of the replica condition.

### 18. At ss_hot, code 255 the stack is out of headroom

**Failure.** The stack gives 501 uS against 596 uS (-16 %). Code 200 (the 6 MHz code that the
plan puts at ss_hot) holds within -1.3 %.

**Cause.** At 1.62 V and 85 C vc reaches vdd - 0.02 V.

**Fix.** Open. These figures are from the block bench with the first replicas. The whole
filter's startup bench gives 33 % at ss_hot, code 255 (row startup_bias, pending).

**Status.** Closed by the regulated rail: at ss_hot, code 255 the rail regulates and vc stays below 0.9 V.

### 19. At ff_cold the amplifier offset is about 0.4 mV

**Failure.** The end state's xa - xb differs from I_R R by -2.2 % at code 16, and g errs by
+4.8 %.

**Cause.** The stage-1 gain (about 45 dB) leaves the systematic offset visible against 18 mV of
reference at ff, where R is low.

**Fix.** Open.

**Status.** Closed by the tuning amplifier of entry 31, with a 32 mV reference and larger input devices.

### 20. The supply current is above budget

**Failure.** The tuning generator draws about 95 uA at tt, 6 MHz (code about 154).

**Cause.** Two S1 replicas take about 72 uA alone, the centred split about I_dac (8 uA) and the
amplifier 5 uA. The architecture's 60 uA cannot hold two full S1 replicas at 35 uA each.

**Fix.** Open.

**Status.** Superseded: the tuning generator now holds three replicas, and the whole filter draws 1.97 mW at tt.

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

### 22. At ss_cold, code 255 the tuning loop runs out of vc

**Failure.** vc ends at 1.598 V (vdd 1.62 V), the replicas' difference misses I_R R by +9.2 %
(g low), and settle_us prints the run length (40 us).

**Cause.** The stack at 1.62 V and -40 C cannot carry the current that code 255's g needs
(I_B 27.9 uA).

**Fix.** Open. The row is at code 255, and the 6 MHz code is planned at 230 or below.

**Status.** Closed by the regulated rail: the start-up rows are met at every corner and code.

### 23. At ff_hot, code 255 vc is at the rail too

**Failure.** vc is 1.915 V (vdd 1.98 V), and the bias error is +5.0 %.

**Cause.** R is low at ff and asks for more g. The triode margin is +715 mV, so the triode
device itself limits.

**Fix.** Open.

**Status.** Closed by the regulated rail and the wider triode device of entry 34.

### 24. At ff_hot, code 16 the poles' CM sat below vx

**Failure.** The poles' CM was 45-48 mV below vx, and the bias error was -2.2 %.

**Cause.** Every main triode device was saturated (margins -0.94 to -1.03 V), and pole 2's S1
carried 6.5 uA against the replicas' 3.0 uA. The trim, then a fifth of the bottom, could not
take the difference back.

**Fix.** The CM part is fixed by the redesign of the CMFB (entries 7-10, half-bottom trim and two
stages), and CM(X) - vx is now 0.04 mV there (signoff run). The bias error (2.17 %, the leakage
floor of the lvt triode devices on g) stays open.

**Status.** Closed by the regulated rail: the bias error at ff_hot, code 16 is 0.04 %.

### 25. The triode margin is negative at code 16 at every corner run

**Failure.** The margin is -627 mV at tt, -233 mV at ss_cold and -1032 mV at ff_hot (vc about
0.6 V). At code 255 the devices are in triode (tt +720 mV, ss_cold +921 mV, ff_hot +715 mV).

**Cause.** The main triode devices saturate at low codes, not only at the fast 1.98 V corners
that the plan allows (entry 3, rows triode_margin_*).

**Fix.** Open. With the first CMFB the end values of CM(X) - vx at tt, code 16 (-17.8 and
-19.1 mV) cleared the 20 mV bound by 1-2 mV. With the redesigned CMFB they are 0.03 mV
(signoff run).

**Status.** Closed in part: at the 1.5 and 6 MHz codes every family is in triode at every corner. At code 16, below the 1.5 MHz codes, the smallest margin still goes negative at the cold corners (start-up bench, record only).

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

## 6 The regulated-rail circuit

The blocks are every cell on vr. Figures name their run; all are schematic unless the
extracted core is named.

### 29. The three poles latched in common mode at code 255

**Failure.** A start-up at tt, code 255 fell into a relaxation oscillation of the mode
X1 = -X2 = X3. CM(X) - vx alternated between about (+0.44, -0.13, +0.44) V and
(-0.13, +0.44, -0.13) V, with a period of about 4 us and every CMFB output swinging between
its rails. From the balanced operating point a 3 pC CM charge on X1 did the same. The cmfb
bench gave 100-111 deg of margin there (scratch runs of benches/startup.sp).

**Cause.** With the triode devices at V_T the stacks pass large currents when X moves, and
the ring of inverters X1 -> X2 -> X1 has a CM gain of exactly one. In large signal it latches,
faster than the CMFBs (slowest at code 255) can hold it.

**Fix.** A CM-only pair in each end pole: SD, a diode of half S1, and SX, a cross stack of half
S1, on each X. They cancel differentially and add g in common mode, so the ring's gain is one
half. Start-up then settled at every corner and code, and a 12 pC kick recovered within 2 mV.

### 30. The CMFB margin was 6-23 deg at code 16

**Failure.** With a plain Miller capacitor of 1 pF the CMFBs had 6 deg (ff_cold) to 23 deg
(ff_hot) of margin at code 16 (bench cmfb).

**Cause.** The crossover (2.6-2.9 MHz) sat on the X nodes' CM pole, which at code 16 is only a
few MHz.

**Fix.** An 8 uA tail and Cc = 2.9 pF with Rz = 25 kOhm, so the amplifier's gain flattens at
gm1 Rz above about 2 MHz. The margin is now 96-108 deg at every corner and code.

### 31. The 6 MHz code spread over 40-255 in the mismatch run

**Failure.** In 100 mismatch samples 10 missed 6 MHz, with their codes from 40 to 255
(bench trim6, ss_cold and ss_hot).

**Cause.** The tuning amplifier's offset (about 2.7 mV sigma) against a 16 mV reference.

**Fix.** Each replica takes the whole I_dac, so the reference is 32 mV for the same g, and the
amplifier's pair is 20/8 and its mirror 8/8. Every sample then met the row within 0.35 %.

### 32. The rail sat 16 % off V_T at code 16

**Failure.** sr was 44 mV against V_T = 38 mV at tt, code 16 (bench loops).

**Cause.** DIBL in the L 1 input pair, whose drains sit 0.3 V apart.

**Fix.** Pair and mirror at L 4. The error is now within 6 % at every corner but ff_hot, where it
is 25 % of a 10 mV V_T.

### 33. The rail's pass device leaked at ff_hot, code 16

**Failure.** vr could not come down at ff_hot, code 16 (sr 77 mV against V_T = 35 mV).

**Cause.** The pfet_01v8_lvt 200/0.35 pass device carried 114 uA at Vsg = 0.09 V, more than the
stacks draw at that code.

**Fix.** A standard-Vt pfet_01v8 100/0.15, off at ff_hot and 2 mA at ss_cold.

### 34. The tuning and rail loops oscillated together at code 16

**Failure.** At code 16 the tuning loop had -11 deg and the rail loop -51 deg of margin at tt,
both crossing near 1.2 MHz, and a start-up from a ramp oscillated with 380 mV on vc (benches
loops and startup).

**Cause.** The rail was no faster than the tuning loop at code 16, and the tuning loop's gain
falls about 25 times from code 16 (ss_cold) to code 255 (ff_hot), so it was fast at code 16.

**Fix.** Taken together:
- V_T nearly in proportion to the code (12 mV at code 16, 69 mV at 255), which keeps the
  triode overdrive, and so the tuning loop's gain, alike over the codes;
- triode devices at W/L 4 (7.2/1.8), which lowers vc at code 255;
- the rail faster (tail 8 uA, followers 2 uA, Miller 0.15 pF), at 1.7-6.5 MHz;
- the tuning amplifier slower (Cc 1.8 pF, Rz 40 kOhm, stage 2 at 8 uA).

The tuning loop now has 57-87 deg and the rail loop 61-96 deg at every corner and code, and
start-up settles within 17.4 us (signoff run signoff/neeca.toml).

### 35. Rz = 100 kOhm left the tuning loop at 10 deg at ss_cold, code 16

**Failure.** With Rz = 100 kOhm the tuning loop's gain stayed near 0 dB from 0.4 to 1.3 MHz at
ss_cold, code 16, and the margin was 10 deg (bench loops).

**Cause.** The flat gain gm1 Rz above the Miller zero was near one where the plant is
strongest.

**Fix.** Rz = 40 kOhm: 66 deg there.

### 36. Pole 2's residual was +2.75 % at ff_hot

**Failure.** At its own 6 MHz code pole 2's residual ran from +0.9 % (ss_hot) to +2.75 %
(ff_hot) with S2 = 1.055 x S1 (bench pole2).

**Cause.** The output stacks' drain conductances on X2 were larger than the sizing assumed.

**Fix.** S2 = 1.073 x S1 (the triode devices by L): -0.55 % to +1.54 % with the final cells.

### 37. The drawn core lagged the cells' triode width

**Failure.** With the extracted core the 6 MHz code rose from 169 to 188 at tt and the gain at
100 kHz of the 1.5 MHz setting fell to -1.6 dB (bench trim).

**Cause.** The layout script still drew the 4.4 um triode devices of an earlier cell.

**Fix.** The script's constant follows the cells (7.2 um). The LVS of the core configuration
compares the sizes within 1 %, so a stale script fails it.

### 38. The mixer's 100 kOhm costs about 1 dB at the 1.5 MHz setting

**Failure.** With the gain centred at the 6 MHz setting, the gain at 100 kHz of the 1.5 MHz
setting fell to -1.8 dB at ff_hot (bench trim, extracted core).

**Cause.** At the 1.5 MHz setting g is a quarter, and the mixer's 100 kOhm against the input's
2/g costs about 0.8 dB. At ff_hot the stacks' drain conductance at low current costs more.

**Fix.** The mirror's ratio 19/7, with the in-phase passband gain at 1 MHz (which carries about
-0.5 dB of the filter's own phase) and the 100 kHz gain both inside 0 +/- 1 dB.

### 39. The mirror's input triode margin was negative

**Failure.** With L 0.4 input devices at S1's W/L, the input triode Vds was 83-114 mV against a
V_T of 40-81 mV: margin -57 mV at ss_cold and -27 mV at ff_cold (block deck of the mirror).

**Cause.** The PMOS |Vth| at L 0.4 is about 90 mV below S1's at L 1.

**Fix.** Input PMOS at L 0.7 and a wider triode device: 47-51 mV at the cold corners.

### 40. The mirror's sinks had 1-34 mV of saturation margin

**Failure.** Sink saturation margin -1 to 34 mV (benches/blocks/outmir.py, tt).

**Cause.** The bias replica sink stood on a full-width triode device at 67 % of its current, went
deep into triode and pulled the cascode gate down.

**Fix.** The replica's triode device sized for its current (75-80 % of saturation), the bias
diode at 24 times the cascodes' density and long cascodes. The smallest margin is now 77 mV.

### 41. The CM current into the load was 6.5-25.5 % of the sinks' DC

**Failure.** Worst at ff_hot, code 16 (benches/blocks/outmir.py).

**Cause.** DIBL in the L 0.45 PMOS cascode and source, whose drains sit at the replica's gate
and at vdd/2, and a fold current that the first replica did not copy.

**Fix.** PMOS sources and cascodes at L 1.2 and a fold-sink unit in the replica. The worst is
now 7.6 % (bench outdc, ff_hot, code 16).

### 42. The mirror's gain fell to 1.42 at ff_hot, code 16

**Failure.** The mirror's own gain was 1.42 at ff_hot, code 16, against 2.25 (block bench).

**Cause.** The L 0.45 input PMOS diode had a gds of 19 % of its gm, which is not mirrored.

**Fix.** Input PMOS at L 0.7: 2.00-2.19 against the ratio.

### 43. A resize left two replica devices at the old width

**Failure.** The CM current went to -10 to -19 % at every corner after a width change.

**Cause.** A textual resize of the cell missed two replica devices.

**Fix.** The mirror's devices are written from one table of unit sizes. The CM figure of the
block bench caught the slip.

### 44. A CMFB sign slip in pole 2 moves its CM by only 7-22 mV

**Failure.** A planted swap of the CMFB's sense and reference drains latched pole 2's loop, but
CM(X2) - vx ended at only 7-22 mV (bench startup, tt and ff_hot), so the start-up row missed it
at three of four runs.

**Cause.** S1 and S2 hold X2 in common mode with a conductance of 2g, against which the trim
devices (a quarter of pole 2's bottoms) move X2 only a few tens of mV.

**Fix.** None needed in the circuit. The planted circuit fault of the configuration is the
outputs swapped in the top, which the in-phase gain rows catch at every corner.

## 7 The behavioural model

The model is `model/neeca_int.va`, fitted by the model bench from the block runs of
`benches/model_rig.inc`. Its figures are model against extracted core.

### 45. The middle pole latched alone in the model's block runs

**Failure.** At ss_hot, code 112, the fit read pole 2's O1 gain as 27 % of g with a 5 deg lead,
and the fit stopped (model bench, block C of benches/model_rig.inc).

**Cause.** Pole 2's own differential conductance is near zero and negative (-1.4 to -3.9 % of
g), because S2 also cancels the drain conductances of the neighbours' outputs on X2. Alone in
the rig, with only a current source on X2, its differential mode ran to a latched state.

**Fix.** 10 kOhm across X2 through 1 MH in the rig only: it defines the DC point and is open at
100 kHz and above. The O1 gain then reads 1.01 g with a 0.5 deg lag at 6 MHz.

### 46. The output admittance was not first order with X free

**Failure.** At ff_cold, code 160, the fit of the stacks' output admittance left a residual of
5.1 % of |y| at the fit window's top, and the fit stopped.

**Cause.** With X free, the output voltage reached X through the output devices' gate-drain
capacitance, and X's voltage came back as g v_X: a second-order term.

**Fix.** X (and X_m for the mirror's outputs) held at AC ground by 1 F in the admittance runs.
In the filter that coupling is a floating 0.05 pF against about 12 pF on X, which the model
leaves out.

### 47. Quadratic laws in g missed ff_hot's 1.5 MHz edge by 27 %

**Failure.** The first model fitted every quantity as a quadratic in u = g / 1 mS and g(vc) as
ln g quadratic in vc. At ff_hot the model's 1.5 MHz edge was 1.087 MHz against 1.485 MHz on the
transistors (model bench), with fit residuals of 39 % (pole 2's residual conductance) and 20 %
(output conductance).

**Cause.** At 1.98 V and 85 C the triode devices near saturation at the low codes, so the
output conductance and pole 2's residual go as a + b / g there (6 % of g at code 8, 1.9 % at
code 255), which no quadratic in g follows. ln g(vc) bends too, and the quadratic missed it by
17 %.

**Fix.** Each law is Q0 + Q1 u + Q2 u^2 + QI / u (largest residual 4.9 %, the mirror's output
conductance at ff_cold), and g(vc) and the tuning map are the knots' own table, linear in ln g
and ln(code) between the eight knots. Every corner's edge is now within 0.46 % at both codes.

### 48. The mirror's lag was not first order up to 10 MHz at code 8

**Failure.** The first fit window ran to 10 MHz at every knot, and at code 8 the mirror's gain
left a residual above 2 %.

**Cause.** At code 8 the band edge is near 0.3 MHz, so 10 MHz is 30 times the edge, where the
mirror's second pole shows.

**Fix.** The window's top scales with the code (60 kHz a code, 1 to 10 MHz), about ten times
the code's edge.

### 49. The mirror's cubic term read zero

**Failure.** The fitted B3 of the mirror was 1e-22 to 1e-17 1/V^2 at every knot (model bench),
so the model's mirror was linear.

**Cause.** The mirror's DC sweep runs in amperes (+-20 uA), and the least squares of the odd
polynomial took powers of it down to 1e-25, which the solver's cut-off dropped as singular.

**Fix.** The sweep variable is scaled to +-1 before the fit. B3 now reads 0.03-1.4 1/V^2 at tt,
and a test on a known cubic of a microampere sweep holds it. The model's IM3 moved by at most
1.1 dB (ss_cold).

### 50. The first planted tuning fault broke the fit instead of the row

**Failure.** The first tune_resistor_slip drew the reference resistor's half at l 4.84, which
nearly doubles g per code. In the clean-clone sign-off run the fault's copy failed tune_step at
tt (5.01 %) and ff_cold (6.37 %), but at ff_hot the model bench stopped: pole 2's common-mode
capacitance fitted negative at code 208. The sign-off's fault check counts a run that gives no
value as an error, not as a row gone from pass to fail, so the fault check failed.

**Cause.** At ff_hot code 208 with g nearly doubled the blocks run far beyond code 255's bias,
where the open-CMFB common-mode run of pole 2 is no longer a g + sC.

**Fix.** The planted slip is l 28.4 for 48.4 (g per code up by about a quarter). Its copy runs
at all five corners and fails tune_step at ff_cold (4.68 %) and ff_hot (4.39 %). The fit's
refusal of a non-physical block run stays as it is.

## 8 The drawn middle pole

### 51. Dummies beside signal strips were devices that LVS kept

**Failure.** With every row-end dummy's gate taken to its body rail, the LVS of the end-pole
core failed: a dummy between a signal strip (inp, inn, o1, o2 or a triode drain) and the rail
became an extra transistor that the schematic does not list.

**Cause.** signoff's LVS drops a dummy only when its gate, drain and source are on one net.

**Fix.** A dummy beside a signal strip is drawn as poly over field at the finger pitch, tied to
the rail, with the diffusion stopped short of it; a dummy between two rail strips stays a device
with all its terminals on the rail. No dummy of either extracted netlist has its gate on a
signal net (tests/test_layout.py).

### 52. Cuts centred on a half grid snapped off size

**Failure.** In the first cut of the middle pole, Magic and KLayout found via1, mcon, licon,
via3 and via4 cuts of 0.145-0.175 um, or 5 nm short of their spacing.

**Cause.** Buses such as y0 + 0.515 / 2 put a cut's centre on 2.5 nm, and each edge snapped on
its own.

**Fix.** square() snaps the centre and cut_row() its start, so every cut keeps its size. The
core's geometry was unchanged by it (compared layer by layer).

### 53. Pole 2's stack nodes ran only from the top triode row

**Failure.** LVS of the middle pole's first cut left 36 nets unmatched.

**Cause.** The met3 connector of each stack node started at the last triode row's bus, so the
rows below were not joined.

**Fix.** The connector runs from the lowest row's bus to the line above the main row.

### 54. Narrow triode fingers lowered pole 2's g

**Failure.** With S1 and S2 drawn as 14 and 15 fingers of one finger in every device, the
0.515 um triode finger made pole 2's output g 0.93 of pole 1's at tt, 0.90 at ss_cold and
0.97 at ff_hot, against 1.00-1.03 with the 7.2 um devices; the 6 MHz code at tt rose from 153
to 161 (bench pole2 and a 1 kHz .ac with the neighbours held).

**Cause.** In the kit's model fourteen 0.515 um fingers carry 16-24 % less than one 7.2 um
device at the same gate voltage, so pole 2's triode devices no longer matched the end poles'
and the tuning replicas', which set g.

**Fix.** The PMOS and NMOS keep one common finger (12.145 and 2.145 um, 14 and 15 fingers);
each triode device is one finger, 7.2 um in S1, O1 and O2 and 7.715 um in S2 (15/14 within
0.01 %), all at L 1.8, so the off-grid 1.678 um is gone and the ratio is kept.

### 55. The capacitor's met4 crossed the CMFB pair's gate lines

**Failure.** After the triode rows shrank to one, LVS of the middle pole found inp and inn
shorted, and both DRC decks a via3 spacing fault at the inn strap.

**Cause.** The CMFB pair's gates cross to the inp and inn straps in met4 at heights fixed by
the amplifier column, and the capacitor's met4 channel, placed at a fixed distance above the
PMOS row, now sat below one of them.

**Fix.** The channel sits at least 1.5 um above the highest crossing, which amplifier()
returns.

## 9 The output mirror's gain against the code

### 56. The mirror's gain rose 0.43-0.49 dB with the code

**Failure.** By magnitude the passband gain rose about 1.2 dB from the 1.5 MHz to the 6 MHz
setting (gainstage, read at 100 kHz on both), and the mirror's own stage carried 0.43-0.49 dB
of it (NEECA verification outside CI, Table 10b).

**Cause.** The input NMOS was a plain diode at its own Vgs (0.46-0.54 V at tt), while the
cascodes held the L 0.45 sinks at 0.17-0.24 V, so the sinks carried 0.909 of 19/7 at code 38
and 0.951 at code 153. The input PMOS's unmirrored gds, the suspected cause, moved only from
4.3 to 3.4 % of its gm.

**Fix.** Both NMOS diodes are low-voltage cascoded on vcn at the sinks' cascode density, so they
stand at the sinks' Vds; the NMOS path reads 2.356-2.365 against 66/28 at both codes of every
corner.

### 57. The PMOS path left a residue of -0.16 to +0.09 dB

**Failure.** With the NMOS diodes cascoded, the mirror's gain still moved between the settings
by -0.16 to +0.09 dB over the corners.

**Cause.** The PMOS diode's gds and the fold drain's swing are not copied, so the PMOS path ran
6-9 % below the NMOS path, and its share of the signal rises with the code (0.57 to 0.71 at
ss_cold). A PMOS cascode does not fit: vr - X_m is about 0.22 V at ff_hot at the 1.5 MHz code.

**Fix.** The fold sinks take 70 quarter units against the sinks' 66 and the PMOS is L 0.85; the
residue is -0.07 to +0.11 dB. The ratio was later taken one quarter unit down to 65 and 69,
with pole 2's final NMOS (NEECA verification outside CI, section 10).

### 58. The mirror's 0.6 um triode units lost current and margin

**Failure.** With quarter units the mirror's triode devices are 0.6 um wide, and the mirror's
triode margin at ss_cold at the 1.5 MHz code fell from about 41 to 34 mV, the smallest of the
filter.

**Cause.** The narrow-width effect of entry 54, about 10 % of current at the same gate voltage.

**Fix.** None: the margin is positive at every corner (row triode_margin_1m5), and the ratio was
centred on the runs with these units.

### 59. The former mirror's X_m pole was below 70 MHz at ff_hot

**Failure.** The mirror's input pole read 69.4 MHz at ff_hot's 6 MHz code (123) with the 19/7
mirror, against the plan's 70 MHz (block bench deck, schematic).

**Cause.** The fold PMOS of 19 units on X_m beside the 7 input units.

**Fix.** The 1:1 fold takes 12 PMOS units a half off X_m; the pole is 81-86 MHz at every
corner's 6 MHz code.

### 60. The cascoded mirror had a zero-current state

**Failure.** In the first clean-clone sign-off run with pole 2 drawn (commit 4696e23), mismatch
sample 8 at ss_cold read a ripple of
61.5 dB: the whole response lay near -75 dB (row mismatch_ripple_6m). The operating point of
that sample at code 160 had X_m at 1.19-1.22 V, 0.12 V under vr, and vcn at 0.23 V.

**Cause.** The NMOS diodes' cascodes take their gate from vcn, and vcn's branch is fed by PMOS
with their gates on X_m. With vcn low the diodes carry nothing, X_m rises towards vr, the PMOS
turn off and vcn stays low: a second DC solution, which the plain diodes of the former mirror
did not have. The design review's fifth reviewer had flagged the start-up of vcn (M5).

**Fix.** Two small standard-Vt NMOS from vdd into vcn with their gates on X_m+ and X_m- lift
vcn whenever X_m stands a threshold above it. In operation X_m sits 0.11-0.32 V below vcn
(operating points at codes 16 and 255, tt, ss_cold, ff_cold, ff_hot), so they are off. The
sample's operating point then lands on X_m at 0.62 V and vcn at 0.72 V.

## 10 The output mirror under a DC input current

### 61. The mirror lost its bias when pole 3 delivered DC into it

**Failure.** One ss_cold mismatch sample (seed 34, code search at 6 MHz, poles 1-3 extracted)
had no code within 5 % of 6 MHz: its best edge lay 15 % low, because the mirror's current gain
sagged from 4.6 dB at 100 kHz to 2.8 dB at 10 MHz and the last ripple peak fell more than
0.5 dB below G_max. With no mismatch at ss_cold, code 193, the bench mirrordc (15 uA at each
mirror input) read a gain at 1 MHz of -1.27 dB with the current drawn out and a response near
-34 dB with it pushed in.

**Cause.** Pole 3's O2 keeps both triode devices on vc while S1's trim follows cmi, so under
mismatch it delivers DC into the mirror: -7.3 to +9.3 uA over 50 ss_cold samples at code 193
(sigma 3.7 uA), read through 0 V sources in a diagnostic deck, and up to 9.6 uA at ss_cold and
9.9 uA at ss_hot after a ramp (record mirrorin, NEECA verification outside CI, section 11).
That DC moves the split between
the input diode's PMOS and NMOS halves. The vcn branch was fed by PMOS on X_m and sunk by
copies of the NMOS diode alone, so with current drawn out vcn rose towards 1.2 V and the input
cascodes left saturation. The vcp branch copied the NMOS diode alone against pg, which carries
the mean of both halves, so with current pushed in vcp and the PMOS sources were starved.

**Fix.** Both bias branches take the mean. vcn's branch is fed from pg through a vcp cascode
(11 source units, vcn 0.84 V at ss_cold as before), and each branch copies half of its
replica from the input diode and half from the fold diode. With a shared triode source for the
two halves vcp still fell to 0.16-0.20 V at 15 uA either way, since the halves' Vgs differ, so
each half has its own triode units. mirrordc then reads -0.69 to +0.69 dB at ss_cold and
+0.51 to +0.68 dB at ss_hot, with edges within 0.46 % and ripple at most 0.65 dB, and the
50-sample mismatch rows read edges within 0.41 % and ripple at most 1.11 dB (signoff sim of
trim6 at ss_cold and ss_hot; seed 34 at 0.18 % and 0.57 dB). The mirror still loses 1.2 dB at
15 uA drawn out, because the fold diode's triode units then carry 1.5 times their current and
its impedance rises; the row holds it.

## 11 Run time

### 62. CI ran past its 120 minutes

**Failure.** `make test` took 98.7 minutes on the clean clone of commit c7d4a93, and CI stopped
the next run at 120 minutes, in the rows of signoff/neeca_mid.toml after 16 minutes of
neeca_core.toml's row alone.

**Cause.** Three costs in every run of the whole filter (poles 1-3 extracted, the other blocks
schematic, as in every figure of this entry). The Tian benches (cmfb, loops and the
two drawn blocks' rows) held their open loop for 100-150 us at a largest step of 10 ns, 15,000
points and most of each run: 87 s in pole 1's deck at tt, code 16, against 5 s for its
operating point and 11 s to read the deck. The code search ran 10 codes and then the code found once more, each an .ac of
the whole filter whose operating point took 2,150-2,460 Newton iterations: direct Newton fails
from its start, dynamic gmin stepping fails, and only true gmin stepping converges (ngspice's
rusage of the trim deck at tt). The solver was ngspice's default Sparse 1.3.

**Fix.** The held transient prints every 10 ns and steps at most 100 ns; the kicks' edges stay
breakpoints, and pole 1's run at tt, code 16 read the same peak (8.242 mV) and tail (1.2e-7 of
it) in 1,536 points and 14 s. The search draws a straight line through its bracket and tries
about 5 codes (neeca/measure.py, search_code), keeping each code's response, so the code found
is not run again. The benches' decks ask for KLU (the op at tt in 3.2 s against 4.2 s, the held
run in 10.5 s against 13.7 s). signoff sim at tt then took 49, 91, 76 and 302 s for trim, cmfb,
loops and model against 114, 332, 215 and 448 s, with every figure printed as before; of the
fit's residuals all read alike to four digits but one, p3_k1, which is 2e-12 % either way. Two
ways to a faster operating point did not hold: a nodeset of the top nets and all 40 of the
mirror's brought it to 21 iterations, but only at the code it was taken at (from code 128 at
codes 16 and 255 it took 2,349 and 2,463), and ngspice's op by transient (optran) ended off the
DC point (vc 0.283-0.317 V against 0.342 V). `make test` then took 25.6 and 24.8 minutes on
the clean clones of commits 7487e0f and c8db298 (README, section 5).

## 12 The output mirror's start-up

### 63. The mirror stayed off after a slow supply ramp

**Failure.** Started from a supply ramp of 20 or 200 us, with the reference, the code bits and
vdd/2 rising with the supply, the whole filter at ss_cold, code 48 (1.5 MHz) drew 20.5 % less
supply current than at its operating point to the end of the run, 40 us after the ramp: vcn
stood at 0.23-0.24 V against 0.665 V, and the output mirror carried no current. Started from its
operating point with vcn held at 0 V and let go, the mirror stayed off at tt too. The row
powerup_start (bench powerup, poles 1-3 extracted, the corner's 1.5 and 6 MHz codes) read the
run's length, 40 us, at tt, ss_cold and ff_cold, 34.0 us at ss_hot and 9.9 us at ff_hot, and 40
us in all six cases at ss, 1.62 V, -40 C with res and cap low (benches/crossings.toml, pole 2 as
its schematic). The locked start-up bench ramps the supply in 1 us and reads vc, CM(X) and
I_dac, none of which depends on the mirror, so it passed.

**Cause.** With vcn low, the cascodes of the diodes, of the replica and of the vcn branch are
off, pg rises towards vdd, and the vcn branch, fed from pg (entry 61), carries nothing. X_m then
rests where the input PMOS diodes hold it, near vr - |Vtp|, not near vr as the start-up of entry
60 expected. Its two standard-Vt NMOS from vdd into vcn, with their gates on X_m, stood at Vgs
0.42-0.55 V against Vth 0.61-0.71 V and passed 1.1-1.6 nA (a diagnostic deck of the held start,
29 us after vcn was let go, tt and ss_cold at the three codes that stayed off), so vcn crept up
on subthreshold current. In a 1 us ramp vr overshoots and lifts X_m for a while, which started
the mirror.

**Fix.** The start-up senses the current of the PMOS sources, not a voltage. XUS copies eight
source units (16 sink units' DC) into a node su against four sink units, one on each input and
fold diode, and XUK (pfet_01v8 0.42/2) from vdd into vcn has its gate on su. In operation su
sits 19-45 mV below vdd and XUK passes fA to nA. With the sources off the sink units pull su to
vss, and XUK gives 3-10 uA into vcn until the cascodes conduct (.op of the held state in a
diagnostic deck at codes 16, 1.5 MHz, 6 MHz and 255, five corners). The sense adds 0.18-9.5 uA
to the supply. The row then reads 5.59-9.92 us over the five corners (ff_hot, 6 MHz code, 20 us
ramp, the worst) and 11.0 us at the crossing, each held start within 1.7 us of the release
(signoff sim at the five corners, commit a0b8efd). There startup read 6.34-16.32 us and a bias
error of at most 0.133 %, and outdc a saturation margin of 84.0 mV and a CM current of 6.53 % at
worst. mirrordc, run on both commits at ss_cold and ss_hot with 15 uA either way, printed the
same gain and ripple within 0.001 dB and edges within 0.003 % but in one case: with the current
drawn out at ss_cold the search found code 196 against 195, and the gain at 1 MHz read -0.62 dB
against -0.69 dB; su then sits 22 mV below vdd, so XUK is off.

## 13 The solver in the noise deck

### 64. The noise bench stopped at every corner under KLU

**Failure.** In the clean-clone sign-off run of commit a0b8efd the noise bench exited with an
error at all five corners, and signoff printed the stretch row dynamic_range as not measured
(5 of 5 runs gave no value). The same had held since commit 7487e0f, in whose runs the note was
not read.

**Cause.** Entry 62 put `.options klu` into every deck that bench.deck writes, and ngspice
refuses .noise with KLU ("Noise simulation is not (yet) supported with 'option KLU'").

**Fix.** bench.deck takes the solver's line, and the noise bench's deck keeps Sparse. A test
runs .noise of a divider on both decks: the Sparse deck prints its integrated noise and the KLU
deck fails. signoff sim of noise at the five corners then printed 26.5-37.9 nA and a dynamic
range of 40.6-43.0 dB, the figures of the sign-off run of commit ce643b9.

## 14 Poly contacts of the drawn blocks

### 65. Rz's upper head broke the kit's rules licon.8 and licon.15

**Failure.** In both drawn blocks the upper head of the CMFB's Rz (res_high_po) had its poly
licon flush with the poly's end (licon.8: poly encloses a licon by 0.05 um) and 0.095 um inside
npc's edge (licon.15: 0.1 um), at (-54.125, 63.407) in neeca_int_end and (-37.975, 91.007) in
neeca_int_mid (tools/poly_licon.py on make layout of commit c38dfa9). signoff's drc
(sky130A_mr.drc and Magic's full rules) passed both blocks.

**Cause.** layout/draw.py drew the upper head as the lower one shifted by the body's length, so
its licon sat 0.08 um from the body and none from the poly's end. sky130A_mr.drc has no rule on
poly's enclosure of a licon and checks npc's only inside areaid:core.

**Fix.** Both heads are drawn from their poly ends, so each licon is 0.08 um inside the poly's
end and 0.175 um inside npc's edge. tools/poly_licon.py checks both rules as sky130A.lydrc
writes them, and pytest runs it on both blocks (no markers among 311 and 257 poly licons,
make layout of the present script), with cases of its own in tests/test_poly_licon.py. A test
applies tests/faults/rz_head_shifted.patch, the former head, to a copy of layout/ and expects
one marker of each rule in each block. signoff's drc and lvs pass both blocks as now drawn.
