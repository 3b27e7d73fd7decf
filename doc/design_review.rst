NEECA design review
===================

1 Design under review
---------------------

NEECA is a fully differential third-order 0.5 dB Chebyshev current-mode low-pass filter on
SKY130, tuned from 1.5 to 6 MHz by an 8-bit code through the triode devices under every
inverter stack. Its plan was reviewed before design work, which gave items R1 to R12. A second
reading of the plan and the specification, without simulation, raised three more cases, and
each of them was then run on the schematic (section 3).

2 Findings
----------

Every finding is listed in Table 1 with the test or run that covers it. Severity is high where
the filter, its technique or a required check would not work, medium where a binding row is at
risk, and low where only a stretch row or a record is concerned. A status is met (with its
run), pending (with its figure, and the row or item stands in signoff/pending), printed (a
record or stretch row), or later (the part is not built). Figures are schematic, from
``signoff run signoff/neeca.toml`` at the five corners unless another run is named.

.. list-table:: Table 1. Findings of the design review
   :header-rows: 1
   :widths: 7 20 8 23 22 20

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Status
   * - R1
     - The common-mode loops were positive feedback, and the neutral mode X1 = -X2 = X3 had
       to be held.
     - high
     - The CMFBs hold the neutral mode.
     - Startup rows (ramp from zero with ``uic``, every CM(X) - vx at the end against a 20 mV
       bound). Cmfb rows judged by Nyquist, with the open-loop RHP poles counted
       (benches/cmfb.py, neeca/tian.py).
     - Met at tt (CM(X) - vx 0.03-0.3 mV at codes 16 and 255), and CM(X) - vx is within
       1.2 mV at the end of every corner and code. Cmfb rows met at every corner and code
       (worst pm2 73 deg, ff_cold, code 16). Startup rows pending at five corner-codes (the
       tuning range, R9).
   * - R2
     - The mixer's 1 pF sits inside the termination loop.
     - medium
     - None needed, because the ripple row holds with the 1 pF in place.
     - ripple_6m at every corner (trim).
     - Met, 0.34-0.50 dB at the five corners. The run with the mixer at 0 and 2 pF outside CI
       is pending (item mixer_cap).
   * - R3
     - The CMFB loop could not be broken where it was measured.
     - high
     - cmo and cmi are ports, joined in ``neeca`` (nets cm1 to cm3).
     - The cmfb bench breaks one joint with a Tian probe in the top's netlist.
     - Met, pm1 to pm3 at codes 16 and 255 at the five corners. The planted sense-sign slip
       (a failing pm) comes with the faults (later).
   * - R4
     - No bench could read I_B or the replica and DAC currents.
     - high
     - Device probes. Tone, noise and startup read pole 2's S1 PMOS, the replicas' NMOS, the
       DAC's switches and the tune cell's idac diode.
     - A probe naming no device voids the run, shown once on startup
       (tests/test_startup_post.py).
     - Met. Tone prints ib_ua (37.1 uA at tt), and startup prints I_B, both replicas'
       currents and I_dac at every corner-code.
   * - R5
     - settle_us could pass a latched circuit.
     - high
     - settle_us is taken against the end state, which must meet the replica condition
       (bias_err_pct, from voltages) with every CM(X) - vx within 20 mV, or else the run's
       length is printed.
     - tests/test_startup_post.py, with vc forced to vdd and to 0 (both fail).
     - Met at tt (12.1 and 9.9 us). Pending at corners (startup_settle).
   * - R6
     - The triode devices leave triode above ss_cold.
     - high
     - None built. The planned fix is the regulated PMOS header (doc/failures.md, entry 3).
     - Trim prints margin_1m5_mv and margin_6m_mv, and tone and startup print margin_mv
       (vgs - vth - vds of every stack family) at each corner. Project rows
       triode_margin_6m and triode_margin_1m5.
     - Pending. +231 mV at tt, 6 MHz, and negative at the fast corners (-247, -57 mV) and at
       every 1.5 MHz code (doc/failures.md, entry 3).
   * - R7
     - The model could not reach 3 %.
     - medium
     - None yet, because the model is not built.
     - Row model_cutoff.
     - Later. The model is not built.
   * - R8
     - The code window.
     - medium
     - None. The codes are a record, and the shortfall at ss_hot stands in row edge_6m.
     - Trim prints code_1m5 and code_6m at each corner.
     - Printed. The 1.5 MHz codes are 20-52 and the 6 MHz codes 118-254. ss_hot cannot reach
       6 MHz (pending edge_6m). The 256-code sweep target is later (item sweep256).
   * - R9
     - Headroom at ss_cold, code 255.
     - medium
     - None. Code 255's g does not fit at ss_cold, and the 6 MHz code is planned at 230 or
       below (doc/failures.md, entry 22).
     - Startup at code 255, ss_cold, with vc_v, margin_mv and bias_err_pct printed.
     - Pending. vc reaches its top (1.60 V of 1.62 V), and the bias error is 10.4 %.
   * - R10
     - Pole 2's residual conductance, and the output mirror's r_out.
     - medium
     - S2 = 1.078 x S1, and the output mirror's output stack is 2.06 x its input
       (doc/failures.md, entries 5 and 6).
     - Bench pole2 prints resid_pct at each corner (project row pole2_residual, +-2 %), and
       the passband_gain row.
     - Met at every corner. Pole 2's residual is -1.64 % (ff_cold) to +1.67 % (ff_hot), and
       the passband gain -0.80 dB (ss_cold) to +0.08 dB (ff_cold).
   * - R11
     - 60 dB of dynamic range is out of reach.
     - low
     - None. It is a stretch row, and more I_B at fixed g is the only lever.
     - Noise prints dr_db at each corner (stretch).
     - Printed, 44.8-47.5 dB (stretch, gates nothing, listed as dynamic_range).
   * - R12
     - DAC bits with m alone share one mismatch draw.
     - high
     - Every DAC bit is m = mult = 2^k units (cells/neeca_dac.sp), and every mirror ratio in
       ``neeca_tune`` is m = mult of one unit.
     - The mismatch rows run it (trim6, 50 samples at ss_cold and ss_hot).
     - Met by construction.
   * - case 1
     - The CMFBs trim along directions orthogonal to the neutral mode.
     - high
     - Only S1 (and S2) carry cmi, and the trim gates of the output stacks and the replicas
       are on vc.
     - Project row cm_mismatch (offset bench, 30 mismatch samples, tt, code 128).
     - Met. The largest magnitude of CM(X) - vx is 13.8 mV against 20 mV.
   * - case 2
     - A bias error taken from currents is an identity.
     - high
     - bias_err_pct is taken from the replicas' X difference against I_R R.
     - Tests force vc to vdd and to 0 (tests/test_startup_post.py).
     - Met. The tests pass, and both forced cases fail the row.
   * - case 3
     - The triode devices saturate at 1.5 MHz, even at tt.
     - high
     - None built. The regulated header is not built (item header).
     - Rows triode_margin_1m5 and triode_margin_6m.
     - Pending. -412 mV at tt, 1.5 MHz.

The passband gains in R10 are magnitudes of the fundamental, as bench tone measured them before
its gain became the part in phase with the input. With the in-phase part, bench tone gives
-0.874 dB at tt (``signoff sim signoff/neeca.toml tone --corner tt``), and the other corners
have not been run again.

3 Cases from the second review
------------------------------

3.1 The CMFB could not define the neutral mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In common mode a unit gate shift on pole 1, 2 or 3 puts currents (1,1,0), (1,2,1) or (0,1,1)
into X1, X2, X3. Each is orthogonal to the one unrestored mode (1,-1,1), so a CMFB that trims
every stack of its pole pushes along directions that cannot move that mode.

The design trims only the stacks whose drains are on the pole's own X, which are S1 in the end
poles and S1 and S2 in pole 2 (``cmi``). Every output stack carries the same trim device with
its gate on ``vc``, as do the tuning replicas, so at balance ``cmi`` settles at ``vc``. The three
CMFB directions are then (1,0,0), (0,2,0) and (0,0,1), which span the common-mode space. This is
shown by the startup bench's CM(X) - vx at the end of a ramp (within 1.2 mV at every corner and
code, no mismatch) and by the project row ``cm_mismatch``. In 30 mismatch samples (offset
bench, tt, code 128) the largest magnitude of CM(X) - vx over the three poles is 13.8 mV,
against 20 mV.

3.2 A start-up bias figure taken from currents is an identity
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The DAC current is injected into the replica, so the replica's current step equals I_dac by
Kirchhoff's law whatever vc is, and a loop stuck at a rail would pass. The startup bench
computes ``bias_err_pct`` from voltages instead, as the replicas' X difference (xa - xb)
against the drop I_R R across the reference resistor, both read in the run. A netlist copy
with vc forced to vdd and one with vc forced to 0 must both fail the 2 % row (tests/).

3.3 The triode devices saturate at the 1.5 MHz setting
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the stack current programmed, the supply left over drops across the triode device. One
size cannot keep it in triode from the 6 MHz setting at ss_cold to the 1.5 MHz setting at tt.
Bench trim at tt confirms it, with the smallest triode margin (vc - Vth - Vds) at +231 mV for
the 6 MHz code and -412 mV at the 1.5 MHz code (schematic). The project's rows
``triode_margin_6m`` and ``triode_margin_1m5`` (min 0 mV, every corner) gate it and stand in
signoff/pending while unmet. The regulated PMOS header (a second replica loop holding the
triode Vds near 0.15 V) is not built, because it adds a port to every stack block, and it stays
the planned fix.
