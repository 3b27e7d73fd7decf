# NEECA design failures

Each entry: what failed, its cause, its fix (or "open", with the row or pending item that
holds it). Figures name their run; all are schematic. Sections follow the blocks.

## Integrators and output mirror (cells/neeca_int_end.sp, neeca_int_mid.sp, neeca_outmir.sp)

1. **Pole 2 was lossy: residual conductance 31 % of g, passband gain about -3.2 dB.** The first
   stacks used pfet_01v8_lvt 24/0.35: its gds is 10 % of its gm at 35 uA (DIBL at short L), and
   pole 2's X carries four such drains (S1, S2, and the O1 stacks of poles 1 and 3), which S2 at
   1.05 x S1 could not cancel (.ac of pole 2 with its neighbours' X held, tt, vc 1.17 V). Fix:
   PMOS 68/1 in every stack (gds/gm 1.6 %), S2 = 1.07 x S1 in every device; pole 2's residual was
   then +0.38 % of g (bench pole2, tt, code 180), and the passband gain -0.61 dB (bench tone, tt).
2. **The output current was read as twice the differential current (+6 dB).** A first bench
   read (v(outp) - v(outn)) / 1 kOhm, the sum of both sides' currents, against an input loop
   current. Fix: i_out = (v(outp) - v(outn)) / 2 kOhm, the loop current of the output pair, in
   neeca/bench.py (and every deck); the gain at 100 kHz is then -0.4 dB, the mixer's 100 kOhm
   against 1/g = 2.5 kOhm (-0.42 dB) as expected.
3. **The triode devices saturate at the 1.5 MHz setting (open).** Bench trim, tt: the smallest
   triode margin (vc - Vth - Vds) is +231 mV at the 6 MHz code and -412 mV at the 1.5 MHz
   code; at ff_cold and ff_hot it is negative at both codes (-247/-693 and -57/-816 mV; whole
   signoff run with the final cells; first seen as +233/-441 mV with the first CMFB). With
   the stack current programmed, the supply left over drops across the triode device, and one
   size cannot keep it in triode from ss_cold at 6 MHz to tt at 1.5 MHz. The filter still
   works there (the tuning loop holds g; every other row at tt is met), but the technique's
   triode operation is lost. Rows triode_margin_6m and triode_margin_1m5 hold it (pending).
   Planned fix: a PMOS header over the stacks regulated by a second replica loop to a triode
   Vds near 0.15 V; it needs a regulated rail port on every stack block.
4. **ss_hot: the 6 MHz setting is out of reach (open).** Bench trim, ss_hot: code 254 gives
   5.25 MHz (12.6 % short) with vc at 1.607 V of 1.62 V: at 85 C and the slow corner the stack's
   g at vc near vdd (about 0.47 mS) is below what 6 MHz needs with the MIM at its high corner.
   Row edge_6m at ss_hot is pending; the fix is more triode conductance or a lower g (smaller
   C) together with the header above.
   Attempt 1 (recorded, not kept): every triode and trim device 1.4 x wider (1.75/4). Whole
   signoff run: edge_6m met at all five corners (ss_hot code 215, 0.24 %), mismatch_edge_6m
   2 of 100 samples out (from 51), start-up at ss_cold code 255 met (8.6 us, 0.4 %); but the
   triode margin at tt, 6 MHz fell to +92 mV, and pole 2's CMFB phase margin at ss_cold, code 16
   fell to 11 deg (pole 3: 23 deg; ff_cold pole 2: 37 deg). The bench's T shows |T| flat near
   0 dB from 50 to 600 kHz: above the crossover of poles 1 and 3's slower loops, X2's common
   mode loses its restoring conductance (the neutral mode) and pole 2's plant gain rises as its
   amplifier's falls. Cc = 6 pF restored 110-141 deg there but slowed start-up at code 16
   beyond 20 us (tt 27.6 us; the stage-2 current at code 16 is about 0.4 uA into the Miller
   capacitor). The CMFB loops' bandwidths must be set together before the triode devices can
   grow.

5. **Pole 2's residual left the +-2 % budget at ff_hot (+2.41 %).** With S2 = 1.07 x S1, set at
   tt, the residual spread -0.88 % (ff_cold) to +2.41 % (ff_hot) over the corners (signoff run,
   bench pole2): the drain conductances S2 cancels move with the corner. Fix: S2 = 1.078 x S1,
   centring the spread: -1.64 % (ff_cold) to +1.67 % (ff_hot), tt -0.38 % (signoff sim, each
   corner).
6. **Passband gain -1.09 dB at ss_cold.** Isolated by .ac at 10 kHz of the whole filter (ss_cold,
   code 210): the mixer's 100 kOhm took 0.17 dB, pole 2's residual (+1.55 %) put X3 1.9 % below
   X1, the output mirror's current gain was 1.96 (2.04 at tt, 2.12 at ff_cold; the input and
   output stacks' drains sit at different voltages), and each end pole's S1 conducts its own and
   its loads' gds besides the gm its mirrors copy. Fix: the output mirror's output stack is
   2.06 x its input (3 % over 2), with S2 recentred (entry 5): the gain is now -0.80 dB at
   ss_cold, -0.32 dB at tt, +0.08 dB at ff_cold (bench tone, each corner).
7. **The CMFB loops barely regulated: loop gain near 0 dB.** The first neeca_cmfb was one stage
   (NMOS pair into a PMOS mirror) driving a trim device of a fifth of the bottom; the bottom's
   gate moves X by only about 0.2 V/V, so cmi -> CM(X) was about 0.04 V/V and the loop gain at
   DC was -1 to +5 dB at tt (bench cmfb): CM(X) - vx was -18 to -19 mV at code 16, and at
   ss_cold, code 255 the loop was gone (-14 dB). Fix: a second stage (PMOS common source onto
   cmo, its sink mirrored from stage 1) and Miller compensation.
8. **With two stages the output railed at code 16 (loop gain -73 dB).** Two causes, found from
   the operating point at tt, code 16: the sense pair (two W = 2 devices) and the reference
   device (one W = 4) differed by 4 mV in Vt (the models bin by width), and a trim of a fifth of
   the bottom moves X by only a fifth of I_B/g, about 5 mV in weak inversion: less than the
   offset, so the amplifier's output went to its rail. Fix: the reference half is two W = 2
   devices (one geometry), and the trim device equals the main one (half the bottom): CM(X) - vx
   is now 0.03 mV at code 16 and 0.3 mV at code 255 (tt).
9. **Phase margin 4-16 deg at code 16.** In weak inversion the loop gain rose to 57 dB with its
   crossover (1.7 MHz) near the X node's own pole (g over about 1.8 pF, about 4 MHz at code 16).
   Fix: Cc = 3 pF with a nulling resistor: 82-111 deg at code 16 and 117-145 deg at code 255, tt;
   at every corner the worst is 70 deg (pole 2, ss_cold, code 16; signoff run). The bench's .ac
   now starts at 1 Hz, below the dominant pole at code 16.
10. **The first stage-2 sink on vc ran the PMOS stage into triode.** A sink gated by vc carried
   far more than the tail at code 255 (its drain, cmo, near vc) and the common-source PMOS,
   with cmo 0.15 V below vdd, left saturation: a 7 mV offset (tt, code 255). Fix: the sink is
   mirrored from stage 1 (twice a copy of the reference side's current) and the PMOS devices
   run in weak inversion (W/L 8), saturated down to about 0.1 V.

## Tuning generator and DAC (cells/neeca_tune.sp, neeca_dac.sp)

Figures from benches/blocks/tune.py (make blocks) unless a bench is named.

11. **Replica A's I_R biased the servo.** With R hung from replica A and I_R = 0.5 uA drawn
   through it, the two replicas differed by I_dac - I_R, so g = (I_dac - I_R)/(I_R R):
   56 % low at code 16, and at vc = 0 the difference of the PMOS diodes' Vsg, n Ut ln(I_dac/I_R),
   was 19 mV against I_R R = 20 mV at code 16: a latch at vc = 0. Fix: return I_R into
   replica A through a PMOS mirror (XQ1/XQ2), so R costs A nothing.
12. **The one-sided chord read 9-27 % above the tangent.** With replica A plain and B sinking
   I_dac, the loop set the chord over xa..xb, but in weak inversion the stack's I(X) is
   exponential with a slope voltage near n Ut (35 mV), and 20 mV is not small against it:
   the third replica's g came out 27 % low at code 16 and 9 % low at 255. Fix: the DAC sinks
   from a PMOS diode; half mirrors put +I_dac/2 into A and take I_dac/2 from B, so the chord
   is centred on the plain operating point (error sinh(x/2)/(x/2) - 1, about 1.4 %), and vx
   is R's mid tap, (xa + xb)/2, the plain S1 self-bias. Cost: about I_dac more supply current.
13. **A W = 4 um mirror half of a W = 8 um diode gave 64 %, not 50 %.** The kit's models are
   binned by W; the two widths fall in different bins. Fix: every ratio is m = mult = n of one
   unit geometry (PMOS 4/4, NMOS 2/4, nfet_01v8 1/8 for the iref mirrors).
14. **The I_R return ran 90 nA short at code 16.** XQ2 (W/L = 1/8, about 4 uA a square) left
   saturation at xa = 1.55 V; the shortfall is an error current on replica A, 10 % of I_dac at
   code 16. Fix: W/L = 4/8, weak inversion, saturated down to a 0.1 V drop.
15. **Slow settling at code 255.** The plant gain d(xa - xb)/dvc falls 12x from code 16 to 255
   (weak to strong inversion), so with 0.8 pF of Miller capacitance the loop's unity gain at
   code 255 was 40 kHz: 4 us time constant, 18 us to 1 %. Fix: Cc 0.4 pF, stage 2 at 4 uA
   (gm6 for the vc pole behind 3 pF), Rz 60 kOhm; unity gain 830 kHz (PM 65 deg) at code 16 and
   73 kHz at 255; settles in 3.0 and 6.4 us.
16. **Stage-2 resize gave a +4-7 % systematic error.** M6 was widened to 24/1 at 4 uA while the
   mirror load M4 stayed 2/2 at 0.5 uA, so M6's current density no longer matched M4's and the
   amplifier carried a systematic offset of about 1 mV against a 21 mV reference. Fix: M3/M4
   6/4 and M6 12/1: W/L ratio 8 at a current ratio of 8. Error now +0.1 to +2.3 %.

Open at corners (not fixed):

17. **ff_hot, low codes: g has a floor.** At vc = 0 the lvt triode devices leak at ff and 85 C;
   replica A cannot absorb +I_dac/2 at a low code, and the loop rests at vc = 0 with the
   target unmet: code 16 gives g3 = 11 uS against 48 uS (-77 %), code 64 is -4.9 %. Codes
   below about 40 are not reachable at ff_hot. A larger triode L or regular-Vt triode devices
   (an integrator-wide change) would lower the floor. (Block bench with the first replicas, PMOS
   24/0.35; in the whole filter with the final stacks the startup bench ends 2.2 % off at
   ff_hot, code 16: row startup_bias, pending.)
18. **ss_hot, code 255: out of headroom.** At 1.62 V and 85 C vc reaches vdd - 0.02 V and the
   stack gives 501 uS against 596 uS (-16 %). Code 200 (the 6 MHz code the plan puts at
   ss_hot) holds within -1.3 %. (Block bench, first replicas; the whole filter's startup bench
   gives 33 % at ss_hot, code 255: row startup_bias, pending.)
19. **ff_cold: amplifier offset about 0.4 mV.** The end state's xa - xb differs from I_R R by
   -2.2 % at code 16, and g errs by +4.8 %; the stage-1 gain (about 45 dB) leaves the
   systematic offset visible against 18 mV of reference at ff (R low).
20. **Supply current above budget.** About 95 uA at tt, 6 MHz (code about 154): two S1
    replicas take about 72 uA alone, the centred split about I_dac (8 uA), the amplifier 5 uA.
    The architecture's 60 uA cannot hold two full S1 replicas at 35 uA each.

## Start-up and offset (benches/startup.sp, benches/offset.sp, whole filter)

Each entry: what failed, the cause, the fix. Figures are from benches/startup.sp with
benches/startup_post.py, and benches/offset.sp, through `signoff sim signoff/neeca.toml`;
the corner and code are named.

21. **The poles' common mode sat 125-155 mV below vx.** With neeca_tune's replicas built on a
   PMOS of 24/0.35 while the integrators' S1 is 68/1, the replicas' X stood 125-155 mV above
   the poles' at the same vc (tt: CM(X) - vx = -155 mV at code 16, -125 mV at 255), and every
   CMFB ran its output to the floor of its swing (cmo 0.85 V, above vc = 0.61 V at code 16):
   the trim could not close the gap. The start-up bench printed the run length. Fix (in
   neeca_tune): the replicas' PMOS is S1's, 68/1. At tt the end state is now within 5 mV at
   code 255 and 18-19 mV at code 16.

Open (figures as first found; where a later change moved them, the entry says so):

22. **ss_cold, code 255: the tuning loop runs out of vc.** vc ends at 1.598 V (vdd 1.62 V) and
   the replicas' difference misses I_R R by +9.2 % (g low); settle_us prints the run length
   (40 us). The stack at 1.62 V and -40 C cannot carry the current that code 255's g needs
   (I_B 27.9 uA). The row is at code 255; the 6 MHz code is planned at <= 230.
23. **ff_hot, code 255: vc at the rail too.** vc 1.915 V (vdd 1.98 V), bias error +5.0 %
   (R low at ff asks for more g); triode margin +715 mV, so the triode device itself limits.
24. **ff_hot, code 16: the poles' CM 45-48 mV below vx, bias error -2.2 %.** Every main triode
   device was saturated (margins -0.94 to -1.03 V) and pole 2's S1 carried 6.5 uA against the
   replicas' 3.0 uA: the trim (then a fifth of the bottom) could not take the difference back.
   The CM part is fixed by the CMFB's redesign (entries 7-10: half-bottom trim, two stages):
   CM(X) - vx is now 0.04 mV there (signoff run). The bias error (2.17 %, the lvt triode
   devices' leakage floor on g) stays open.
25. **Triode margin negative at code 16 at every corner run.** tt -627 mV, ss_cold -233 mV,
   ff_hot -1032 mV (vc about 0.6 V): the main triode devices saturate at low codes, not only at
   the fast 1.98 V corners that the plan allows (entry 3; rows triode_margin_*). At code 255
   they are in triode (tt +720 mV, ss_cold +921 mV, ff_hot +715 mV). With the first CMFB the
   CM(X) - vx end values at tt, code 16 (-17.8, -19.1 mV) cleared the 20 mV bound by 1-2 mV;
   with the redesigned CMFB they are 0.03 mV (signoff run).
26. **Offset before trim: 3 sigma about 60 % of full scale against 5 % (stretch row).** At tt,
   code 128, 30 samples: offset_pct sigma 20.4 %, from -34.6 to +51.9 %; the nominal run gives
   0 (symmetric). I_B itself spreads from 18.4 to 44.6 uA over the samples (vc 0.99-1.32 V):
   the tuning loop's 20 mV reference against its amplifier's and mirrors' mismatch moves g and
   the bias of every stack, and the output current's offset moves with it.

## The cmfb bench (benches/cmfb.py, neeca/tian.py)

27. **A latched CMFB read as a 180 deg margin.** A planted sense-sign slip in `neeca_cmfb` (the
   pair's drains swapped, tt, code 16) gave pm1..3_deg = 180: .op settles with cmo at a rail, the
   small-signal T is -48 to -77 dB (at 180 deg), |T| never reaches 1, and phase_margin reports no
   crossover as 180. The same happened on a `neeca_tune` draft whose replicas did not match S1
   (vx 125 mV above CM(X), every cmo pinned at 0.55 V, T about -30 dB). Cause: a margin only
   means something for a loop that works. Fix: the bench fails a pole whose CM(X) - vx is more
   than 20 mV at the operating point (the start-up rows' tolerance) or whose T at the lowest
   frequency is not near the positive real axis. The slip now fails all three poles.
28. **The code from `signoff sim --at code=16` arrives as "16.0".** `neeca.bench.signoff_env(
   need_code=True)` took it as garbled. Fix: signoff_env accepts an integral float (a fraction
   or a code outside 0..255 still fails), and the cmfb bench uses it; code 0 (power-down) still
   fails that bench.
