NEECA design review
===================

The plan of NEECA was reviewed seven times (R1-R50), the regulated-rail circuit once more by a
reviewer given only the specification and the changed plan (N1-N5), and the changed output
mirror and the drawn middle pole by another such reviewer, who worked the cells by hand and with
two small ngspice benches of its own (M1-M5). Faults found while the circuit was closed are
F1-F7, those found while the model was built and the datasheet written are F8-F12, and those
found while the gain was set by magnitude and pole 2 was drawn are F13-F18, and F19 was found
while the runs were shortened, F20 while the filter was started from slow supply ramps and F21
in its sign-off run, and F22 in a run of the kit's poly-contact rules on the drawn blocks, each
with its entry in doc/failures.md where it is a design failure. Table 1 lists every item with
the test or run that covers it. Severity is high where the filter or a required check would not
work, medium where a binding row is at risk, and low where only a stretch row or a record is
concerned. Figures of R1-R28, N1-N5 and F1-F12 come from ``signoff run`` of signoff/neeca.toml
and signoff/neeca_core.toml at the five corners with poles 1 and 3 as the extracted core and the
other blocks as schematics; those of R29-R39 and F13 onwards from the same runs and of
signoff/neeca_mid.toml with all three poles extracted, unless another run is named. The statuses
of R40-R50, plan items for work not yet built, were read from the files each names and were not
run, except those of R33, R41, R43, R46 and R47, whose figures name their runs.

.. list-table:: Table 1. Review items and faults
   :header-rows: 1
   :widths: 5 24 7 22 22 20

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Status
   * - R1
     - CM loops were positive feedback; the neutral mode X1 = -X2 = X3 must be held.
     - high
     - Current-mirror integrators, each X diode-loaded; the CMFBs hold the neutral mode.
     - Startup rows (ramp from zero, CM(X) - vx within 20 mV at the end); cmfb rows by Nyquist with open-loop RHP poles counted.
     - Met: CM(X) - vx within 0.21 mV at every corner-code end; CMFB margins 96-108 deg.
   * - R2
     - The mixer's 1 pF on pole 1's summing node.
     - medium
     - Absorbed in C1: X1 is the integrating node.
     - ripple_6m at every corner; trim with the mixer at 0 and 2 pF (make crossings).
     - Met: ripple 0.47-0.68 dB; 0.44-0.71 dB at 0 and 2 pF.
   * - R3
     - The CMFB loop could not be broken where it was measured.
     - high
     - cmo and cmi are ports, joined in neeca.
     - Bench cmfb (Tian probe in the top's netlist); bench corecmfb on the drawn core.
     - Met: pm1-pm3 96-108 deg; core_cmfb_pm 96-102 deg extracted.
   * - R4
     - No bench could read I_B or the replica and DAC currents.
     - medium
     - Device probes on schematic blocks; a drawn block is read through ports.
     - tone, noise, startup print ib_ua; a misspelt probe fails the run (tests).
     - Met.
   * - R5
     - settle_us could pass a latched circuit.
     - high
     - End state must meet the replica condition and CM(X) - vx <= 20 mV, else the run length.
     - tests/test_startup_post.py with vc forced to vdd and to 0.
     - Met: both forced cases fail; start-up 6.2-17.4 us.
   * - R6
     - Triode devices left triode above ss_cold.
     - high
     - The regulated rail vr (R15).
     - triode_margin_1m5 and triode_margin_6m rows.
     - Met: 36.8 mV (ss_cold, 1.5 MHz) and 84.0 mV (ss_cold, 6 MHz) at least.
   * - R7
     - The model could not reach 3 %.
     - medium
     - Model parameters from block runs at each corner.
     - model_cutoff row (bench model: block runs of benches/model_rig.inc, fit, the model filter at the transistors' 1.5 and 6 MHz codes).
     - Met: 0.01-0.45 % at the five corners (model against extracted core).
   * - R8
     - The code window failed with a current DAC.
     - high
     - The tuning generator servoes g: g = code / (9 R).
     - trim prints code_1m5 and code_6m; tune_step row (the model at all 256 codes in bench model), with the planted fault tune_resistor_slip (the reference resistor's half at l 28.4 for 48.4); make sweep (doc/verification.md).
     - Met: 6 MHz at codes 111-202, 1.5 MHz at 28-50; largest step in the band 3.74 % (ff_cold) against 4.2 %.
   * - R9
     - Headroom at ss_cold, code 255.
     - high
     - Moderate inversion stacks on vr; the rail regulates there.
     - Startup at code 255, ss_cold.
     - Met: 0.13 % bias error, vr 1.40 V at 1.62 V.
   * - R10
     - Pole 2 lossy; mirror output resistance.
     - medium
     - S2 cancels S1 and the gds on X2; cascoded mirror.
     - pole2_residual row; passband_gain; r_out in the mirror's block bench.
     - Met: residual -0.55 to +1.54 %; r_out 757 kOhm or more.
   * - R11
     - 60 dB of dynamic range out of reach.
     - low
     - Kept as a printed stretch row.
     - noise.dr_db.
     - Printed: 40.3-42.5 dB (stretch, pending).
   * - R12
     - DAC bits made with m alone share one draw.
     - medium
     - Bits are m = mult = 2^k units.
     - mismatch rows (trim6, 50 samples at ss_cold and ss_hot).
     - Met: every sample within 0.35 %.
   * - R13
     - A CMFB that trims every stack cannot move the neutral mode.
     - high
     - Only the stacks on the pole's own X are trimmed.
     - cm_mismatch row (30 samples).
     - Met: 12.7 mV of 20.
   * - R14
     - A bias error from currents is an identity.
     - high
     - bias_err_pct from the replicas' X difference against I_R R.
     - Unit tests with vc forced to vdd and to 0.
     - Met.
   * - R15
     - The triode devices saturate at the 1.5 MHz code.
     - high
     - Regulated rail vr holding the triode Vds at V_T.
     - triode_margin rows at every corner.
     - Met (R6).
   * - R16
     - Mirror PMOS on vr faced the outputs.
     - high
     - NMOS sinks and PMOS sources from vdd face the outputs; PMOS half folded.
     - out_sat and out_cm rows; rail_pm and startup at code 16, ff_hot.
     - Met: 77 mV, 7.6 % at worst (ff_hot, code 16).
   * - R17
     - Code 255 is hardest at ff_hot.
     - high
     - Triode device sized at ff_hot code 255 and checked at ff_cold's 1.5 MHz code.
     - startup at code 255, ff_hot; triode margin rows.
     - Met: vc 0.97 V at ff_hot, code 255.
   * - R18
     - At V_T the stack NMOS loses its degeneration.
     - medium
     - Stack L 1 / 0.8: output stack gds about 2 % of g; S2 re-derived.
     - pole2_residual at each corner's own 6 MHz code; passband_gain.
     - Met (R10).
   * - R19
     - A CMFB tail on vc grew with the code.
     - high
     - Tails of the CMFB, tuning and rail amplifiers from iref.
     - cmfb{k}_gain rows at codes 16 and 255.
     - Met: DC loop gain 30.2 dB at least.
   * - R20
     - The mirror's r_out and P/N ratio moved the gain.
     - medium
     - Cascoded mirror of like devices.
     - gain_100k_1m5 row; block bench r_out.
     - Met: -0.79 to +0.32 dB.
   * - R21
     - Pole 2's CM loop had 6 dB of gain margin.
     - medium
     - PI compensation (flat gain above 2 MHz) and the CM-only pair.
     - cmfb{k}_gm and cmfb{k}_peak rows.
     - Met: gain margin 33 dB at least, peaking 0 dB.
   * - R22
     - No row saw the output's sign.
     - medium
     - Gain from the part in phase with the input.
     - Unit test with swapped outputs; fault outputs_swapped.
     - Met: the fault reads -120 dB.
   * - R23
     - Pole 2's residual was read at a fixed code.
     - low
     - Bench pole2 searches each corner's 6 MHz code first.
     - pole2_residual row.
     - Met (R10).
   * - R24
     - The gain budget missed four losses.
     - high
     - Mirror ratio 19/7 from runs of the whole filter.
     - passband_gain and gain_100k_1m5 rows.
     - Met: -0.03 to +0.58 dB (in phase) and -0.79 to +0.32 dB.
   * - R25
     - r_out of 100 kOhm needs cascodes; a long sink is in another bin.
     - high
     - Cascoded sinks, fold and sources; short matched devices.
     - Block bench r_out and CM current; out rows.
     - Met (R16, R20).
   * - R26
     - Long devices slow the mirror's node and add delay in the loop.
     - medium
     - Stack L 1; mirror devices 0.45-0.7 um (PMOS L 0.7 for the diode's gds).
     - Integrator excess phase at 6 MHz (doc/verification.md); ripple_6m; the model carries each output's lag and the mirror's input pole (model_cutoff).
     - Met: -0.12 to -0.33 deg; X_m pole 88-118 MHz at the 6 MHz codes; model_cutoff 0.45 % at worst.
   * - R27
     - A fixed V_T cannot hold both triode ends.
     - high
     - V_T rises with the code (12 to 69 mV); the code window moved down.
     - Triode margin rows; startup at code 255, ff_hot.
     - Met (R6).
   * - R28
     - The CMFB gain count missed the trim's degeneration.
     - medium
     - Trim gain scales with V_T, so the loop gain no longer falls with the code.
     - cmfb{k}_gain rows.
     - Met: 30.2-54.7 dB over codes and corners.
   * - F1
     - The three poles latched in common mode at code 255 (failures 29).
     - high
     - CM-only pair SD and SX in the end poles.
     - Startup rows at every corner; kick runs (failures 29).
     - Met.
   * - F2
     - The tuning and rail loops oscillated together at code 16 (failures 34).
     - high
     - Rail faster, tuning loop slower, V_T nearly in proportion to the code.
     - tune_pm and rail_pm rows (bench loops).
     - Met: 57 and 61 deg at least.
   * - F3
     - The rail's lvt pass device leaked at ff_hot, code 16 (failures 33).
     - medium
     - Standard-Vt pass device.
     - rail_pm at ff_hot, code 16; loops' range check.
     - Met.
   * - F4
     - The tuning amplifier's offset spread the 6 MHz code over 40-255 (failures 31).
     - high
     - 32 mV reference, larger amplifier devices.
     - mismatch rows.
     - Met.
   * - F5
     - The drawn core lagged the cells' sizes (failures 37).
     - medium
     - Constants in the script follow the cells.
     - LVS of signoff/neeca_core.toml (sizes within 1 %).
     - Met.
   * - F6
     - A CMFB sign slip in pole 2 moves its CM by only 7-22 mV (failures 44).
     - low
     - None in the circuit; the planted fault is the swapped outputs.
     - Start-up row catches it at tt, code 255 only.
     - Recorded.
   * - F7
     - Start-up at ss, 1.62 V, -40 C, res and cap low, code 255 took 25.8 us (doc/verification.md).
     - medium
     - Pass device 200/0.15.
     - make crossings.
     - Met outside CI (14.5 us); listed in pending as no CI row.
   * - N1
     - Amplifiers outside the stacks use lvt devices; the specification grants lvt to the stacks.
     - medium
     - None: the specification restricts no other block's devices, and standard-Vt pairs do not fit 0.4-0.7 V inputs at 1.62 V.
     - cmfb, loops and startup rows at every corner.
     - Met; the reading of the specification is the owner's to confirm.
   * - N2
     - The tuning amplifier needs stated compensation and a crossover below the rail's.
     - high
     - Miller 1.8 pF with 40 kOhm; the rail leads by 3.6 times or more.
     - tune_pm and rail_pm rows.
     - Met (F2).
   * - N3
     - SD and SX add one stack's gds to the termination and a stack's gate charge to X.
     - low
     - Counted in the mirror ratio and C1.
     - passband_gain, gain_100k_1m5.
     - Met (R24).
   * - N4
     - g = code / (9 R) is a chord, not the small-signal g.
     - low
     - The edge is searched by code; the block bench prints g against the target.
     - benches/blocks/tune.py.
     - Met: within 6.9 % at code 16 and 2.5 % above code 64.
   * - N5
     - The 1.5 MHz code at ff_cold is 28, a 3.6 % step.
     - low
     - None: the edge stays within half a step.
     - edge_1m5 at ff_cold.
     - Met: 1.2 %.
   * - F8
     - Pole 2 alone in the model's block runs latched in differential mode at ss_hot (failures 45).
     - medium
     - 10 kOhm through 1 MH across X2 in the rig only; the circuit is unchanged, because in the filter the neighbours' outputs close the DC path.
     - Bench model at every corner (the fit stops on a response that is not a first-order lag).
     - Met: pole 2's O1 gain 1.01 g.
   * - F9
     - Quadratic laws in g put the model's 1.5 MHz edge 27 % off at ff_hot (failures 47).
     - high
     - Laws Q0 + Q1 u + Q2 u^2 + QI / u; g(vc) and the tuning map from the knots' own table.
     - model_cutoff row; each law's largest residual printed by bench model (fit_*_pct).
     - Met: 0.45 % at worst.
   * - F10
     - By magnitude the passband gain at 1 MHz, 6 MHz setting, is 1.27 dB at ss_cold and 1.22 dB at ss_hot; the highest passband gain is 1.50 dB at ss_hot. The row takes the part in phase with the input (0.58 dB at worst), because the output lags by about 22 deg at 1 MHz.
     - medium
     - None in this change: the row's figure is the in-phase gain by the plan's definition. Any lower mirror ratio that brings 1.27 dB under 1 dB also takes the 1.5 MHz setting's gain at 100 kHz (-0.79 dB at ff_hot) below -1 dB.
     - Read from the trim bench's .ac responses of the sign-off run (doc/datasheet.rst, Table 5).
     - Closed by R29 and R30: every gain is now read by magnitude and the mirror was changed.
   * - F11
     - The noise bench's noise_na_rms stopped at the last frequency point below the edge, 0.2 dB under the integral that gives dr_db.
     - low
     - noise_na_rms is derived from dr_db's own integral, up to the edge.
     - Bench noise.
     - Met (the figure is printed, no row).
   * - F12
     - The triode-margin rows do not read poles 1 and 3 when the core is extracted, because extraction renumbers the devices.
     - low
     - None at first: the end poles' main triode devices have the size, gate (vc) and Vds (V_T) of pole 2's, which the rows read. Since R35 the rows read every pole's families in the schematic twin.
     - triode_margin_1m5 and triode_margin_6m over every pole, the mirror, the tuning generator and the rail.
     - Met (R35).
   * - R29
     - The passband gain was read as its part in phase with the input, 0.55 dB below the magnitude at 1 MHz at the 6 MHz setting.
     - high
     - Every gain figure (tone's gain_db, trim's gain_100k_1m5_db) is the fundamental's magnitude, and the floor (-120 dB) where its phase is more than 90 deg from the input's (measure.gain_signed_db). trim prints G_max of each setting as a record.
     - tests/test_measure.py (a response lagging 20 deg reads its magnitude within 0.01 dB, a swapped pair and 91 deg read the floor, a factor of 2 both ways, garbled input fails); rows passband_gain and gain_100k_1m5; fault outputs_swapped.
     - Met: see R30 for the figures.
   * - R30
     - The passband gain rose with the code, so no mirror ratio centred both settings.
     - high
     - Measured stage by stage (make gains, NEECA verification outside CI, section 10): the mixer gave 0.37-0.44 dB of the rise, the mirror's own gain 0.43-0.49 dB, the ladder 0.27-0.50 dB. The mirror's NMOS diodes are cascoded at the sinks' Vds, the PMOS half folds 1:1 and the ratio is 65/28 and 69/28 in quarter units (0.13 dB a step). The mixer's share is left: it is the source's 100 kOhm against the termination, which only a larger g (more current and capacitance in pole 1) would reduce.
     - Rows passband_gain (locked) and gain_100k_1m5 by magnitude at five corners; benches/gainstage.py.
     - Met: by magnitude -0.66 to +0.16 dB at 100 kHz at the 1.5 MHz setting and +0.27 to +0.62 dB at 1 MHz at the 6 MHz setting, a spread of 1.28 dB over both settings and five corners (clean-clone sign-off run).
   * - R31
     - make, the README's first command, failed on a fresh clone: the layouts were not built.
     - medium
     - make and make sim depend on make layout, which builds both drawn blocks.
     - make on a clean clone (the CI run's clone).
     - Met: make on a fresh clone built both layouts and printed the results table at tt.
   * - R32
     - The cells simulate only with the kit's continuous library; the binned one stops at W = 7 um.
     - medium
     - README and datasheet give the library line for another deck.
     - tests/test_readme_deck.py runs the README's lines, and shows the binned library stop at the wide devices.
     - Met.
   * - R33
     - CI was at its 30-minute aim before more blocks were drawn.
     - medium
     - The pole 2 row is a Tian probe on pole 2 alone (1-2 minutes at each corner and code); no new bench runs twice.
     - Clean-clone minutes in the README, a configuration each.
     - In part: make test took 51.0 minutes on the clean clone of commit 387d312 (neeca.toml 33.6 min of rows and 12.5 min of planted faults, neeca_core 3.2, neeca_mid 0.9), each bench 1.2-1.9 times as long as on the same benches in the run of bdad584; 31.1 minutes on the clean clone of commit bdad584 (neeca.toml 19.7 min of rows and 7.7 min of planted faults, neeca_core 2.4, neeca_mid 0.8, by signoff's item times) and 26.3 minutes on that of 82d88ea with the same benches but the noise deck's solver line, the other benches 6-57 % and the noise bench 78 % slower in the later run; 24.8 minutes on that of c8db298 before powerup, against 98.7 minutes on that of commit c7d4a93; the shorter code search, the held transients' 100 ns step and the KLU solver made that difference (failures 62, signoff/pending ci_minutes).
   * - R34
     - Dummy devices had their gates on signal nets.
     - low
     - Dummy gates on their body rail in both scripts; a dummy beside a signal strip is poly over field tied to the rail (failures 51).
     - tests/test_layout.py extracts both blocks and finds no dummy off its rail.
     - Met: every dummy has gate, drain, source and body on vss, vr or vdd.
   * - R35
     - Benches read I_B and the triode margins by device probes, which a drawn block renumbers.
     - high
     - Figures inside drawn blocks come from a DC run of the same deck with the drawn blocks' schematics (bench.schematic_twin; the startup post holds its ramps at their end values); the offset deck reads I_B on the rail's S1 replica; every other figure reads ports.
     - signoff sim of tone and startup at tt with pole 2's layout key (ib_ua 22.9 uA and 43.6 uA at code 255 from the twin); tests/test_bench.py and tests/test_startup_post.py.
     - Met.
   * - R36
     - The mirror's ratio could not close the gain budget alone.
     - high
     - As R30: the mirror's gain made independent of the code, the ratio on quarter units.
     - As R30.
     - Met (R30).
   * - R37
     - Three more whole-filter configurations would not fit the CI budget.
     - medium
     - neeca_mid's row breaks pole 2's loop alone; the mirror and bias blocks get block benches when drawn.
     - Clean-clone minutes a configuration.
     - Met for the middle pole (1.7 min); CI as a whole stays above its aim (R33).
   * - R38
     - A mirror row taken on the whole filter does not measure the mirror.
     - medium
     - The mirror's own block-bench row and its planted slip come when the mirror is drawn.
     - None yet.
     - Open: signoff/pending (outmir_drawn).
   * - R39
     - S2's triode L of 1.678 um was off the 5 nm grid, and the layout had no share of the residual budget.
     - low
     - S1 and S2 at one L in every device; the PMOS are 14 and 15 fingers of one 12.145 um finger, the NMOS four fingers of 7.5 and 8.035 um and the triode devices one finger of 7.2 and 7.715 um (15/14 within 0.01 %), because narrow fingers carry less than the end poles' devices (F14, M1).
     - Row pole2_residual with pole 2 extracted; bench pole2 with --schematic.
     - Met: -0.84 to +1.22 % of g with pole 2 extracted; with the schematic -0.77 % (ss_cold), -0.57 % (tt) and +1.30 % (ff_hot) at its own codes (bench pole2 with --schematic), so the layout's share is -0.08 to -0.06 % (each at its own 6 MHz code).
   * - R40
     - signoff extracts one device a finger, so every whole-filter run pays for fingers that are electrically one device.
     - high
     - Each drawn block's extracted view with parallel devices merged (mult = M), in every configuration.
     - Finger and merged views side by side at tt and ss_cold, 20 mismatch samples each; clean-clone CI minutes.
     - Open: no configuration in signoff/ names a merged view; the drawn poles are simulated finger by finger (signoff/pending merged_views).
   * - R41
     - The Tian benches' held transients cost most of their runs.
     - medium
     - Each held window as long as the slowest held mode it must show decaying, written beside it.
     - Per-bench core-seconds.
     - Open in part: cmfb still holds 150 us and loops 100 us (benches/cmfb.py, benches/loops.py), no window yet set by its slowest mode; the held run's largest step is 100 ns in place of 10 ns, with the same peak and tail, which cut signoff sim of cmfb at tt from 332 to 91 s (failures 62; signoff/pending ci_minutes).
   * - R42
     - The planted faults rerun long benches and rebuild every layout.
     - medium
     - Each fault on the shortest bench that moves its figure.
     - Faults' minutes in the README.
     - Open: both faults still build with make layout and fail tune_step and gain_100k_1m5; 12.5 min in the clean-clone run of 387d312, of which the tuning slip's five model runs took 2,240 core-s, and 7.7 min (1,810 core-s) in that of bdad584 (signoff/pending ci_minutes).
   * - R43
     - The code search spends about 11 whole-filter .ac runs of 200 points.
     - low
     - Interpolation on edge(code) within a bracket, narrow sweeps while searching, the full sweep once at the code.
     - Tests on known edge(code) tables; trim6 core-seconds.
     - Met in part: search_code in neeca/measure.py draws a line through its bracket and runs about 5 codes against 11 runs before, and find_code keeps each code's response, so the code found is not run again; the sweeps stay full, since an .ac sweep is 0.7 s of a run whose operating point takes 3-5 s (failures 62). Tests in tests/test_measure.py on linear, offset, curved and 400 random rising edge tables against every code tried.
   * - R44
     - A planted slip in a drawn block's schematic alone cannot fail through the extracted netlist.
     - high
     - A slip in a drawn block patches its schematic and its layout script together.
     - signoff run of signoff/neeca_outmir.toml with the mirror's planted slip.
     - Open: the mirror and the bias block are schematics; it comes with the mirror's layout (signoff/pending outmir_drawn).
   * - R45
     - Three benches read devices inside the mirror, which a drawn mirror renumbers.
     - high
     - Only the loads' CM current on the drawn mirror; margins from a DC run with the mirror's schematic.
     - signoff sim of startup, outdc and trim at ff_hot, codes 16 and 255, with the mirror drawn.
     - Open: comes with the mirror's layout (signoff/pending outmir_drawn).
   * - R46
     - The 20-minute budget did not add up.
     - medium
     - Simulation within 6,500 core-s and serial stages within 5 min.
     - The README's minutes by stage and configuration.
     - Open: about 19,000 core-s of simulation in the clean-clone run of 387d312 (neeca.toml's rows 15,200, its faults 2,730, the drawn blocks' rows 1,070, by the run folders' file times), 12,000 in that of bdad584 and 9,800 in that of 82d88ea with the same benches, against 6,500 (signoff/pending ci_minutes).
   * - R47
     - A faster search returning another code as good as the binary search's would be rejected.
     - low
     - The search returns the nearest-edge code among those it simulated, always including the bracketing codes and their outer neighbours.
     - Tests with a reversed carry, in both orders.
     - Met: the nearest edge among all codes run wins, the bracket's codes and their outer neighbours always among them; test_search_reversed_carry in tests/test_measure.py steps the edge back and forward at the carry from 127 to 128, with f_target by each of the two edges.
   * - R48
     - The mirror's start-up lifts vcn only while X_m stands high, which a wake-up from power-down does not give.
     - high
     - A start-up that senses the vcn branch's current; supply current among the settled figures.
     - A run from vr, X_m and vcn at 0 with the code applied, codes 16 and 255, five corners, once without the start-up devices.
     - In part: the start-up of vcn senses the PMOS sources' current (cells/neeca_outmir.sp, F20), and the supply current is the figure of powerup_start; there is no power-down pin or wake-up bench (signoff/pending power_down).
   * - R49
     - The power-down state is set by leakage, which a short bench does not reach.
     - medium
     - Power-down current from .op with pd high, from a second nodeset; wake-up from two starts.
     - pdown by .op at five corners beside the transient; the wake-up bench from both starts at codes 16 and 255.
     - Open: benches/pdown.sp averages the supply current 25-30 us after the ramp at code 0 (signoff/pending power_down).
   * - R50
     - The reference keeps flowing in power-down.
     - medium
     - The pins table says that pd does not stop the reference; I(vdd) and I(vdd) + I(iref) in the datasheet.
     - pdown prints I(iref), V(iref) and I(vdd) at five corners with iref at 10 uA and at 0.
     - Open: pdown reads I(vsup) alone (signoff/pending power_down).
   * - F13
     - The mirror's gain rose 0.43-0.49 dB with the code because its NMOS diodes stood at their own Vgs and the sinks at 0.14-0.29 V, not because of the input PMOS's gds (failures 56).
     - high
     - NMOS diodes cascoded on vcn at the sinks' density; the PMOS path's residue made up by the fold sinks (failures 57).
     - make gains (mirror stage's rise -0.07 to +0.11 dB).
     - Met.
   * - F14
     - Pole 2 drawn with 0.515 um triode fingers had its g 3-10 % below the end poles' (failures 54).
     - high
     - Triode devices one wide finger each.
     - Bench pole2 and trim with pole 2 extracted.
     - Met.
   * - F15
     - The 19/7 mirror's X_m pole was 69.4 MHz at ff_hot's 6 MHz code, below the plan's 70 MHz (failures 59).
     - medium
     - The 1:1 fold takes 12 PMOS units a half off X_m.
     - Block bench deck at each corner's 6 MHz code (NEECA verification outside CI, section 10).
     - Met: 81-86 MHz.
   * - F16
     - The capacitor's met4 in pole 2 crossed the CMFB pair's gate lines and shorted inp to inn once the triode rows shrank (failures 55).
     - high
     - The channel sits above the highest crossing, which the amplifier's drawing returns.
     - LVS of neeca_mid.
     - Met.
   * - F17
     - Under mismatch pole 3's O2 delivers up to 9.9 uA of DC into the mirror, whose bias followed one diode half (failures 61).
     - high
     - Bias branches fed from pg, copying both diodes' mean.
     - Rows mirror_dc_* at +-15 uA; mismatch rows.
     - Met.
   * - F18
     - The documents did not say that a held code loses the edge when the temperature or the supply moves (res_high_po).
     - medium
     - Datasheet sections 2 and 9 and README section 2 say so.
     - None: documents only.
     - Met.
   * - F19
     - Every operating point of the whole filter takes 2,150-2,460 Newton iterations: direct Newton and dynamic gmin stepping fail, true gmin stepping converges (failures 62).
     - low
     - None yet: a nodeset of the top nets and all of the mirror's brings it to 21 iterations only at the code it was taken at, and op by transient ends off the DC point; the search runs fewer codes instead.
     - ngspice's rusage of the trim deck at tt, code 128, poles 1-3 extracted.
     - Open: each .ac of the search costs 3-5 s of operating point (signoff/pending ci_minutes).
   * - F20
     - After 20 and 200 us supply ramps, or from vcn at 0 V, the mirror stayed off (failures 63).
     - high
     - Start-up senses the sources' current.
     - Row powerup_start, five corners; crossings.
     - Met: at most 9.92 us.
   * - F21
     - The noise bench failed at every corner under KLU, and dynamic_range printed not measured (failures 64).
     - medium
     - The noise deck keeps Sparse.
     - test_noise_runs_on_the_sparse_deck_only; bench noise, five corners.
     - Met.
   * - F22
     - In both CMFBs, Rz's upper head had its poly licon flush with the poly's end and 0.095 um inside npc's edge: kit rules licon.8 and licon.15, which neither of signoff's DRC decks flagged (failures 65).
     - high
     - Both heads are drawn alike from their poly ends.
     - In tests/test_poly_licon.py: test_poly_contacts_meet_licon_8_and_15 (tools/poly_licon.py) on both blocks; test_shifted_rz_head_is_flagged, which plants tests/faults/rz_head_shifted.patch in a copy of layout/; the tool's own cases.
     - Met: no markers among 311 and 257 poly licons (tools/poly_licon.py on the GDS of the clean clone of commit 387d312), and both tests passed in pytest on the clean clones of 387d312 and 2dc3f67.
   * - M1
     - Pole 2's NMOS as 14 fingers of 2.145 um carry less at one Vgs in the kit's model than the 30 um NMOS of the end poles and replicas (the reviewer reads it as another model bin): pole 2's S1 g 0.975 of an end pole's at ff_hot and 0.95 at ss_cold (reviewer's bench, above-range currents at ss_cold).
     - high
     - The NMOS are the end poles' four 7.5 um fingers, S2's 8.035 um.
     - Bench pole2 and trim at five corners with pole 2 extracted.
     - Met: pole2_residual -0.84 to +1.22 %, ripple_6m 0.44-0.65 dB (clean-clone sign-off run of commit a0b8efd).
   * - M2
     - The vcn bias PMOS of the mirror is in triode at ff_hot at every code, and the sinks' saturation margin is projected at 50 mV at code 16 (reviewer's bench).
     - medium
     - The vcn branch is fed from vdd through pg (F17); the row out_sat measures every output device in the whole filter.
     - Row out_sat at codes 16 and 255, every corner.
     - Met: 84.0 mV at worst (ss_cold, code 16), clean-clone sign-off run of commit a0b8efd.
   * - M3
     - The mirror's PMOS path still moves with the code: +0.32 dB of the mirror's own gain at ff_hot in the reviewer's stand-in bench.
     - medium
     - None beyond the fold sinks' 69/65: in the whole filter the mirror stage's rise is -0.07 to +0.11 dB (make gains), and the spread over both settings and corners stays within 1.4 dB.
     - make gains; rows passband_gain and gain_100k_1m5.
     - Met: by magnitude -0.66 to +0.16 dB at 100 kHz at the 1.5 MHz setting and +0.27 to +0.62 dB at 1 MHz at the 6 MHz setting, a spread of 1.28 dB over both settings and five corners (clean-clone sign-off run).
   * - M4
     - The X_m pole is projected below 70 MHz at ss_cold, from the reviewer's sweep above code 255.
     - medium
     - None: measured at each corner's own 6 MHz code it is 81-86 MHz (block bench deck).
     - Block bench deck at each 6 MHz code (NEECA verification outside CI, section 10); ripple_6m.
     - Met.
   * - M5
     - The cascoded mirror can rest with vcn low and no current (reviewer's bench). In the sign-off run one ss_cold mismatch sample's operating point found that state: its response lay near -75 dB and mismatch_ripple_6m read 61.5 dB (failures 60).
     - high
     - A PMOS from vdd lifts vcn while the mirror's PMOS sources carry no current, sensed against four sink units; in operation it is off (F20).
     - Row mismatch_ripple_6m (100 samples); rows startup_settle and startup_bias from a ramp at codes 16 and 255, and powerup_start, every corner.
     - Met: mismatch_ripple_6m 1.27 dB at worst over 100 samples (ss_cold sample 30), startup_settle 16.3 us (ff_hot, code 255) and powerup_start 9.92 us (ff_hot) at worst, clean-clone sign-off run of commit a0b8efd.
