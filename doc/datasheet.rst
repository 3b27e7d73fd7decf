NEECA datasheet
===============

Tunable third-order current-mode channel filter, SKY130, 1.62-1.98 V.

1 Description
-------------

NEECA is a fully differential third-order low-pass channel filter with a 0.5 dB Chebyshev
response, for the baseband of a multi-standard radio receiver. It takes the quadrature mixer's
differential output current and delivers the filtered current to the ADC driver's input. Its
ripple-band edge is set from 1.5 to 6 MHz by an 8-bit code on pins, through one voltage vc on
the triode NMOS devices of every integrator, and no capacitor is switched.

The filter is the signal-flow graph of a doubly terminated LC ladder, built from three
fully differential current-mirror integrators. Each integrator stack is a complementary inverter
(two saturated devices) standing on a triode NMOS, and every stack runs from a regulated rail vr
that holds the triode device's Vds at V_T. The tuning generator servoes the stacks' conductance
g, not their current, against a reference current across a res_high_po, so the edge goes as
code / (R C). Each pole has its own common-mode feedback (CMFB).

The output mirror makes up the 6 dB lost in the double termination and the smaller losses at
the source and at its own input. Each half's input is a complementary diode on vr. The NMOS half
is mirrored into its own output at 65/28, and the PMOS half is folded 1:1 into a second NMOS
diode and mirrored from there into the opposite output at 69/28, with the ratios set in quarter
units. Both NMOS diodes are cascoded at the sinks' Vds, so the mirror's gain does not move with
the code. The cascode biases vcn and vcp are fed from the PMOS sources' bias and copy the mean
of both diodes, so a DC current at the mirror's input, which pole 3 delivers under mismatch
(up to 9.9 uA at the slow corners, NEECA verification outside CI, section 11), moves the split
between the diodes but not the cascodes. The mirror's start-up senses the PMOS sources'
current, not a voltage: while they carry none, as in the state with vcn low and no current in
the mirror, a PMOS from vdd lifts vcn until the cascodes conduct, and in operation it is off.

Poles 1 and 3 are one drawn hard core, placed twice, and pole 2 is drawn as its own block. The
DAC, the tuning generator, the rail and the output mirror are schematics.

The block diagram is shown below. A '+' path is a crossing of the differential pair.

::

   mixer Norton current                                                               ADC driver input
   inp/inn ==> X1 [pole 1: neeca_int_end] ==+V1==> X2 [pole 2: neeca_int_mid] ==+I2==> X3 [pole 3: neeca_int_end] ==> [neeca_outmir] ==> outp/outn
                C1, S1 diode = Rs        <==-I2==    C2, S2 cancels S1's loss  <==-V3==  C3, S1 diode = RL          gain 65/28
   b0..b7 --> [neeca_dac] --idac--> [neeca_tune: g = code / (9 R)] --> vc (every triode gate), vx (CM reference)
   iref (10 uA)      \--irail--> [neeca_rail: S1 replica, V_T = 12-69 mV] --> vr (every stack's rail)

The main features are listed below, with figures from runs S, K and D of Table 4.

- Ripple-band edge from 1.5 to 6 MHz at every corner, within 1.08 % of the target at the best
  code.
- Current input and current output, with a passband gain by magnitude of -0.67 to +0.62 dB
  over both settings and the five corners (Table 5).
- HD3 of -72.4 dBc or better for a 1 MHz tone at the 6 MHz setting.
- 1.83 mW at tt, 1.8 V and 27 C, at the 6 MHz setting.
- Continuous-time, with no clock and no switched capacitor.
- All three poles drawn, the end-pole core (134.9 um x 157.3 um, placed twice) and the middle
  pole (248.0 um x 107.9 um), each clean in Magic and KLayout DRC and matched in netgen LVS.
- A Verilog-A model for system simulation, fitted from block runs at each corner, within
  0.58 % of the transistors' edge at the 1.5 and 6 MHz codes.

2 Pins
------

The pins of the top cell ``neeca`` are listed in Table 1, in subcircuit order.

.. list-table:: Table 1. Pins of neeca
   :header-rows: 1
   :widths: 12 14 37 37

   * - Pin
     - Direction
     - Range or level
     - Function
   * - inp, inn
     - input, current
     - differential current from a Norton source, into X1 of pole 1, a diode node whose
       common mode is held at vx by pole 1's CMFB
     - the mixer's output current (i_in, the loop current into inp and out of inn)
   * - outp, outn
     - output, current
     - each output held near vdd/2 by the ADC driver's input, where the output devices keep at
       least 84.0 mV of saturation margin (Table 5)
     - filtered differential current into the ADC driver's input
   * - iref
     - input, current
     - 10 uA into the pin, sunk by the DAC's master diode
     - reference of the DAC, the tuning generator, the rail and the amplifiers' tails
   * - b0 .. b7
     - input, logic
     - static CMOS levels (0 V or vdd), b0 the LSB and b7 the MSB
     - tuning code, with code 0 as power-down (section 6)
   * - vdd
     - supply
     - 1.62 to 1.98 V
     - supply of every block
   * - vss
     - ground
     - 0 V
     - ground, and the body of every NMOS

The output current is i_out = (v(outp) - v(outn)) / 2 kOhm across the ADC driver's 1 kOhm
loads, positive for current out of outp into its load. In the passband it follows the Norton
input current into inp and out of inn, lagging by the phase of the response (about 22 deg at
1 MHz at the 6 MHz setting), so the passband gain i_out / i_in is positive. Every gain figure
is the magnitude of the output's fundamental over the input's, and reads -120 dB where the
output's phase is more than 90 deg from the input's. A swapped output pair therefore reads
-120 dB (the planted fault outputs_swapped, caught by row gain_100k_1m5 in run S of Table 4).

The edge rises with the code, but the code that reaches a given edge depends on the corner
(Table 6) and on mismatch. The code must therefore be found by the system for each part,
and found again whenever the temperature or the supply moves, because the edge at a held code
follows res_high_po and the supply.

The cells need the kit's continuous ngspice library under libs.tech/combined. The binned
library under libs.tech/ngspice stops at W = 7 um, and ngspice stops at the first wide stack
device with "could not find a valid modelname". Another deck, run from the project's root,
includes the filter with the lines below.

::

   .lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
   .include cells/neeca_cmfb.sp
   .include cells/neeca_dac.sp
   .include cells/neeca_tune.sp
   .include cells/neeca_rail.sp
   .include cells/neeca_outmir.sp
   .include cells/neeca_int_end.sp
   .include cells/neeca_int_mid.sp
   .include cells/neeca.sp
   XF inp inn outp outn iref b0 b1 b2 b3 b4 b5 b6 b7 vdd 0 neeca

3 Operating conditions
----------------------

The supply range is 1.62 to 1.98 V and the temperature range is -40 to 85 C. The filter is
characterized at the five corners of Table 2, which are those of the sign-off limits.

.. list-table:: Table 2. Corners
   :header-rows: 1
   :widths: 16 14 14 14 14 14

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - res_high_po
     - MIM capacitor
   * - tt
     - tt
     - 1.80
     - 27
     - typical
     - typical
   * - ss_cold
     - ss
     - 1.62
     - -40
     - high
     - high
   * - ss_hot
     - ss
     - 1.62
     - 85
     - high
     - high
   * - ff_cold
     - ff
     - 1.98
     - -40
     - low
     - low
   * - ff_hot
     - ff
     - 1.98
     - 85
     - low
     - low

Every figure of the whole filter was simulated with the source and loads of Table 3.

.. list-table:: Table 3. Source and loads of the testbenches
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Source or load
   * - inp, inn
     - the mixer: a Norton current into inp and out of inn, 100 kOhm between inp and inn, and
       1 pF from each pin to vss
   * - outp, outn
     - the ADC driver's input: 1 kOhm from each output to a vdd/2 source, and 1 pF from each
       output to vss
   * - iref
     - 10 uA Norton source with 10 MOhm
   * - b0 .. b7
     - DC sources at 0 V or vdd, each through 1 kOhm
   * - vdd
     - the supply through 0.5 Ohm

The mixer's capacitance was also run at 0 and 2 pF a side at the five corners, and six
crossings of the supply, temperature and passive ranges beyond these corners were run once
outside CI (run C of Table 4), on the present circuit: the crossings with poles 1 and 3
extracted and pole 2 as its schematic, the mixer's runs with poles 1, 2 and 3 extracted. With
the mixer at 0 and 2 pF the edges stayed within 1.36 % of 1.5 MHz and 0.49 % of 6 MHz, and the
ripple at 6 MHz was 0.41 to 0.67 dB. At the crossings every figure met its row, each code found
afresh: start-up from a 1 us ramp settled in at most 17.1 us, and the filter started from supply
ramps of 20 and 200 us and from the output mirror's zero-current state in at most 11.4 us (ff,
1.62 V, 85 C, res and cap low). The crossings are not CI rows (signoff/pending, crossing_rows).

4 Electrical characteristics
----------------------------

The figures come from the runs of Table 4, and each is marked by its basis as follows.

- "Extracted poles" means that the whole filter was simulated with poles 1, 2 and 3 as
  extracted by Magic (capacitance only), and the DAC, tuning generator, rail and output mirror
  as schematics with kit models, junction areas and wire-load estimates.
- "Schematic twin" marks a figure inside a drawn pole (I_B and the triode margins). It is read
  in a DC run of the same deck with the drawn poles' schematics, because the extracted netlists
  carry capacitance only and their devices are renumbered.
- "Former circuit" marks a record made before the present output mirror and the drawn pole 2,
  with the mirror at gain 19/7, poles 1 and 3 extracted and pole 2 as its schematic.
- "Schematic" marks a block bench, "layout" the drawn blocks' checks, and "model" the
  behavioural model of section 7.

.. list-table:: Table 4. Runs
   :header-rows: 1
   :widths: 8 50 42

   * - Run
     - What was run
     - Basis
   * - S
     - the clean-clone sign-off run of commit a0b8efd (signoff run on signoff/neeca.toml,
       neeca_core.toml and neeca_mid.toml), five corners and the mismatch samples
     - extracted poles, with I_B and the triode margins from the schematic twin
   * - S*
     - figures computed here from the values and bench figures of runs S and N, as stated in
       the notes
     - extracted poles
   * - N
     - the noise bench at the five corners (``signoff sim signoff/neeca.toml noise``) at commit
       d723f1e, because the noise bench of run S stopped under the KLU solver
     - extracted poles
   * - K
     - sign-off run of signoff/neeca_core.toml in the clean clone of commit 387d312, the drawn
       end-pole core, and pytest in that clone
     - layout, and its row on the whole filter with poles 1 and 3 extracted and pole 2 as its
       schematic
   * - D
     - sign-off run of signoff/neeca_mid.toml in the clean clone of commit 387d312, the drawn
       middle pole, and pytest in that clone
     - layout, and its row on the whole filter with pole 2 extracted and poles 1 and 3 as their
       schematics
   * - G
     - ``make gains``, the passband gain stage by stage at the five corners (NEECA verification
       outside CI, section 10, Table 10e)
     - extracted poles, with the mirror at 65/28 and 69/28 before the start-up devices
   * - B
     - ``make blocks``, the output mirror's block bench (NEECA verification outside CI,
       section 2)
     - schematic, former circuit
   * - M
     - ``make model`` at commit a0b8efd, the model bench at the five corners (``signoff sim
       signoff/neeca.toml model``, NEECA verification outside CI, section 6), which wrote the
       libraries model/neeca_<corner>.lib
     - model, held against the extracted poles
   * - P
     - the power-down bench at the five corners (``signoff sim signoff/neeca.toml pdown``,
       NEECA verification outside CI, section 9)
     - former circuit
   * - W
     - ``make sweep``, the model at all 256 codes with the transistors at six codes
       (NEECA verification outside CI, section 7)
     - model, and former circuit for the check
   * - I
     - ``make im3``, two tones on the model at the five corners and on the transistors at tt
       (NEECA verification outside CI, section 8)
     - model, and former circuit at tt
   * - C
     - ``make crossings`` at commit a0b8efd, the corner crossings and the mixer at 0 and 2 pF
       (NEECA verification outside CI, sections 4 and 5)
     - the crossings with poles 1 and 3 extracted and pole 2 as its schematic, the mixer's runs
       with the poles extracted

Run G was made before the output mirror's present cascode bias (commit 3c51c46) and start-up
(commit a0b8efd), and it found the same codes as run S (Table 6). Runs B, P, W and I were made
on the former circuit. None of runs G, B, P, W and I was rerun, so their figures are records of
those circuits. Runs M, C and N were made on the present circuit, and run M's model bench
printed the same figures as that of run S. Run S keeps the value of each row at each corner and
sample, and the figures that its benches print without a row. Note that the sign-off table of
run S labels its rows "on the schematic", although every bench of that run simulated poles 1, 2
and 3 as extracted by Magic.

Table 5 gives the minimum and maximum over the five corners and the typical value at tt,
unless the conditions name another set. Rows at codes 16 and 255 give the typical value as
"code 16 / code 255" and the corner and code of the minimum or maximum in parentheses. Every
row of Table 5 with a limit is met, except the two stretch rows.

.. list-table:: Table 5. Electrical characteristics
   :header-rows: 1
   :widths: 22 17 10 10 10 6 11 8 6

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Basis
     - Run
   * - Edge error, 1.5 MHz setting
     - best code
     - 0.52
     - 0.91
     - 1.08 (ff_hot)
     - %
     - <= 5
     - extracted poles
     - S
   * - Edge error, 6 MHz setting
     - best code
     - 0.16
     - 0.27
     - 0.49 (ff_cold)
     - %
     - <= 5
     - extracted poles
     - S
   * - Passband ripple
     - 6 MHz setting
     - 0.44
     - 0.60
     - 0.65 (ss_hot)
     - dB
     - <= 1.0
     - extracted poles
     - S
   * - Passband ripple
     - 1.5 MHz setting
     - 0.32 (ff_cold)
     - 0.50
     - 0.50 (tt)
     - dB
     - none
     - extracted poles
     - S
   * - Attenuation at 3 x the edge
     - 1.5 MHz setting
     - 27.3 (ff_hot)
     - 29.9
     - 30.2
     - dB
     - >= 25
     - extracted poles
     - S
   * - Attenuation at 3 x the edge
     - 6 MHz setting
     - 30.4 (ff_hot)
     - 31.1
     - 31.5
     - dB
     - >= 25
     - extracted poles
     - S
   * - Passband gain, by magnitude
     - 1 MHz tone (.tran), 6 MHz setting
     - 0.27
     - 0.58
     - 0.62 (ss_hot)
     - dB
     - -1 to +1
     - extracted poles
     - S
   * - Gain at 100 kHz, by magnitude
     - .ac, 1.5 MHz setting
     - -0.67 (ff_hot)
     - 0.05
     - 0.16
     - dB
     - -1 to +1
     - extracted poles
     - S
   * - Highest passband gain G_max
     - .ac, 1.5 MHz setting
     - -0.65 (ff_hot)
     - 0.08
     - 0.21 (ss_hot)
     - dB
     - none
     - extracted poles
     - S
   * - Highest passband gain G_max
     - .ac, 6 MHz setting
     - 0.39 (ff_hot)
     - 0.84
     - 0.91 (ss_hot)
     - dB
     - none
     - extracted poles
     - S
   * - Phase of i_out / i_in
     - .ac at 1 MHz, 6 MHz setting
     - -22.4
     - -22.1
     - -21.8
     - deg
     - none
     - extracted poles
     - G
   * - HD3
     - 1 MHz tone of peak I_B/4, 6 MHz setting
     - -83.6
     - -80.4
     - -72.4 (ss_cold)
     - dBc
     - <= -38
     - extracted poles
     - S
   * - Power
     - 6 MHz setting, idle
     - 1.48 (ff_cold)
     - 1.83
     - 2.13 (ss_hot)
     - mW
     - <= 3.4 at tt
     - extracted poles
     - S
   * - Integrator branch bias I_B
     - 6 MHz setting
     - 16.1 (ff_cold)
     - 22.6
     - 29.8 (ss_hot)
     - uA
     - none
     - schematic twin
     - S
   * - Mismatch, edge error
     - 6 MHz setting, 50 samples each at ss_cold and ss_hot
     - 0.005
     - n/a
     - 0.43 (ss_hot)
     - %
     - <= 5
     - extracted poles
     - S
   * - Mismatch, ripple
     - as above
     - 0.26
     - n/a
     - 1.27 (ss_cold)
     - dB
     - <= 1.5
     - extracted poles
     - S
   * - Output-mirror DC tolerance, edge error / ripple / gain at 1 MHz by magnitude
     - 6 MHz setting, 15 uA drawn out of and pushed into each mirror input, ss_cold and ss_hot
     - 0.15 / 0.58 / -0.62 (ss_cold)
     - n/a
     - 0.46 (ss_cold) / 0.65 (ss_hot) / 0.69
     - % / dB / dB
     - <= 5 / <= 1.0 / -1 to +1
     - extracted poles
     - S
   * - Model edge against the transistors, magnitude
     - the transistors' 1.5 and 6 MHz codes
     - 0.08
     - 0.13 to 0.34
     - 0.58 (ff_cold)
     - %
     - <= 3
     - model
     - S
   * - Largest edge step between adjacent codes
     - 1.5 to 6 MHz, all 256 codes of the model
     - 2.16
     - 2.87
     - 3.77 (ff_cold)
     - %
     - <= 4.2
     - model
     - S
   * - Two-tone IM3
     - 1.0 and 1.2 MHz, each of peak I_B/8, 6 MHz setting
     - -92.0 (ff_hot)
     - -87.0
     - -81.3 (ss_cold)
     - dBc
     - none
     - model, former circuit
     - I
   * - Two-tone IM3
     - as above, tt
     - n/a
     - -87.1
     - n/a
     - dBc
     - none
     - former circuit
     - I
   * - Supply current at code 0
     - power-down, iref at 10 uA
     - 69.6 (ss_cold)
     - 74.1
     - 77.1 (ff_cold)
     - uA
     - none
     - former circuit
     - P
   * - Integrated output noise, rms
     - 6 MHz setting, 1 kHz to the edge
     - 26.5 (ff_cold)
     - 32.6
     - 37.9 (ss_hot)
     - nA
     - none
     - extracted poles
     - N
   * - Dynamic range (stretch), unmet
     - against a sine of peak I_B/4
     - 40.6 (ff_cold)
     - 41.8
     - 43.0
     - dB
     - >= 60
     - extracted poles
     - N
   * - Dynamic range at full scale
     - against a sine of peak I_B
     - 52.7 (ff_cold)
     - 53.8
     - 55.0
     - dB
     - none
     - extracted poles
     - S*
   * - Output offset, mean +/- 3 sigma (stretch), unmet
     - tt, code 128, 30 samples, share of I_B/4
     - -67.3
     - n/a
     - +58.8
     - %
     - -5 to +5
     - extracted poles
     - S
   * - Output offset current, mean +/- 3 sigma
     - as above
     - -2.94
     - n/a
     - +2.59
     - uA
     - none
     - extracted poles
     - S*
   * - CMFB phase margin, pole 1
     - codes 16 and 255
     - 96.4 (ff_cold, 16)
     - 96.7 / 99.4
     - 102.5
     - deg
     - >= 45
     - extracted poles
     - S
   * - CMFB phase margin, pole 2
     - codes 16 and 255
     - 103.9 (ff_hot, 16)
     - 104.5 / 106.0
     - 108.2
     - deg
     - >= 45
     - extracted poles
     - S
   * - CMFB phase margin, pole 3
     - codes 16 and 255
     - 96.9 (ff_hot, 16)
     - 97.4 / 99.5
     - 102.9
     - deg
     - >= 45
     - extracted poles
     - S
   * - CMFB DC loop gain, poles 1 to 3
     - codes 16 and 255
     - 30.7 (pole 2, ff_hot, 16)
     - 41.6 to 48.2
     - 54.9
     - dB
     - >= 20
     - extracted poles
     - S
   * - CMFB gain margin, poles 1 to 3
     - codes 16 and 255
     - 32.5 (pole 2, ss_cold, 255)
     - 41.0 to 44.6
     - 50.5
     - dB
     - >= 10
     - extracted poles
     - S
   * - CMFB closed-loop peaking, poles 1 to 3
     - codes 16 and 255
     - 0
     - 0
     - 0
     - dB
     - <= 3
     - extracted poles
     - S
   * - Core CMFB phase margin
     - codes 16 and 255, core's configuration
     - 96.5 (ff_hot, 16)
     - 96.7 / 99.4
     - 102.5
     - deg
     - >= 45
     - poles 1 and 3 extracted
     - K
   * - Middle pole CMFB phase margin
     - codes 16 and 255, middle pole's configuration
     - 103.7 (ff_hot, 16)
     - 104.3 / 105.7
     - 107.5
     - deg
     - >= 45
     - pole 2 extracted
     - D
   * - Tuning loop phase margin
     - codes 16 and 255
     - 59.6 (ss_cold, 16)
     - 65.4 / 85.3
     - 87.4
     - deg
     - >= 45
     - extracted poles
     - S
   * - Rail loop phase margin
     - codes 16 and 255
     - 59.0 (ss_cold, 255)
     - 71.8 / 60.6
     - 96.1
     - deg
     - >= 45
     - extracted poles
     - S
   * - Start-up settling time
     - supply and iref ramp, codes 16 and 255
     - 6.34
     - 6.90 / 10.6
     - 16.3 (ff_hot, 255)
     - us
     - <= 20
     - extracted poles
     - S
   * - Start-up bias error
     - as above
     - 0.014
     - 0.050 / 0.014
     - 0.133 (ss_cold, 255)
     - %
     - <= 2
     - extracted poles
     - S
   * - Start from slow ramps and from the mirror's zero-current state
     - supply ramps of 20 and 200 us, and vcn held at 0 V and let go at full supply; 1.5 and
       6 MHz codes; until the supply current stays within 2 % of its operating point
     - 5.59 (ff_cold)
     - 5.75
     - 9.92 (ff_hot)
     - us
     - <= 20
     - extracted poles
     - S
   * - Pole 2 residual conductance
     - each corner's 6 MHz code, share of g
     - -0.84
     - -0.63
     - +1.22 (ff_hot)
     - %
     - -2 to +2
     - extracted poles
     - S
   * - Triode margin
     - 1.5 MHz code
     - 30.9 (ss_cold)
     - 100.2
     - 141.8
     - mV
     - >= 0
     - schematic twin
     - S
   * - Triode margin
     - 6 MHz code
     - 81.0 (ss_cold)
     - 198.3
     - 343.7
     - mV
     - >= 0
     - schematic twin
     - S
   * - CM(X) - vx under mismatch, largest of the three poles
     - tt, code 128, 30 samples
     - 1.9
     - n/a
     - 12.9
     - mV
     - <= 20
     - extracted poles
     - S
   * - Output saturation margin
     - outputs at vdd/2, codes 16 and 255
     - 84.0 (ss_cold, 16)
     - 102.6 / 133.3
     - 157.8
     - mV
     - >= 50
     - extracted poles
     - S
   * - CM current into the loads, share of the sinks' DC
     - as above
     - -0.03
     - 1.76 / 0.21
     - 6.53 (ff_hot, 16)
     - %
     - -10 to +10
     - extracted poles
     - S
   * - Output resistance
     - at vdd/2, codes 16 and 255, mirror at 19/7
     - 757 (ff_hot, 255)
     - 12655 / 826
     - 14278 (ss_hot, 16)
     - kOhm
     - none
     - schematic, former circuit
     - B
   * - Core DRC errors
     - Magic and KLayout
     - 0
     - 0
     - 0
     - errors
     - 0
     - layout
     - K
   * - Core LVS
     - netgen
     - match
     - match
     - match
     - n/a
     - match
     - layout
     - K
   * - Middle pole DRC errors
     - Magic and KLayout
     - 0
     - 0
     - 0
     - errors
     - 0
     - layout
     - D
   * - Middle pole LVS
     - netgen
     - match
     - match
     - match
     - n/a
     - match
     - layout
     - D

The notes below explain the rows that need it.

- The edge is the highest frequency with a gain within 0.5 dB of the highest passband gain, and
  the ripple is measured from a hundredth of the target up to the edge.
- Every gain row is a magnitude, of the output's fundamental over the input's in the tone bench
  (.tran) and of i_out / i_in in the trim bench (.ac), and reads -120 dB where the output's
  phase is more than 90 deg from the input's. At 1 MHz the output lags by about 22 deg at the
  6 MHz setting, and the tone bench of run S read a lag of 21.8 to 22.5 deg (phase_deg). Run
  G's .ac points at 1 MHz agree with the tone gains of run S within 0.004 dB at every corner.
- Some rows give figures that the benches of run S print without a row of their own. These
  are G_max, the highest gain of each setting's .ac response (trim bench, gmax_1m5_db and
  gmax_6m_db), the ripple at the 1.5 MHz setting (trim bench, ripple_1m5_db), I_B (tone and
  noise benches, ib_ua), the power at every corner (tone bench, power_mw) and, in run N, the
  integrated output noise (noise bench, noise_na_rms).
- I_B is the current of pole 2's S1. Pole 2 is drawn and extracted with capacitance only, so
  the tone and noise benches read I_B at the 6 MHz code in the schematic twin, and the offset
  bench reads it on the rail's S1 replica, which carries one I_B at the same vc and V_T. The
  power row's limit holds at tt alone.
- The mismatch rows take 50 samples at ss_cold and 50 at ss_hot, each at its own 6 MHz code. The
  largest edge error is 0.43 % (ss_hot, sample 11) and the largest ripple is 1.27 dB (ss_cold,
  sample 30). A sample's draws follow the netlist's device order, so a sample number names one
  draw of this netlist only. In the record mirrorin (NEECA verification outside CI, section 11),
  made on the netlist before the present start-up, the samples drew up to 9.9 uA of DC out of
  the mirror inputs, against the 15 uA of the output-mirror DC rows.
- The model rows come from the model bench inside run S, which fits the model afresh at each
  corner from block runs of the extracted poles and the present mirror.
- The dynamic range row refers the output noise current (onoise / 2 kOhm from .noise at the 6
  MHz code, with the mixer's 100 kOhm noiseless, integrated from 1 kHz to the ripple-band edge)
  to a sine of peak I_B/4, the HD3 test level (4.02 to 7.44 uA, the tone bench's tone_peak_ua).
  The full-scale row refers the same noise to a sine of peak I_B (modulation index 1), the full
  scale usually quoted for current-mode integrators, so it is the row of run N plus 20 log10 4 =
  12.04 dB. The distortion at that level was not measured, and a dynamic range at a stated
  distortion (for example 1 % THD) cannot be derived, because the tone bench runs one level
  only.
- The offset row is the mean of the differential output current over 30 mismatch samples, plus
  and minus 3 sigma, against each sample's I_B/4. Its two values put the mean at -4.2 % and 3
  sigma at 63.1 % of I_B/4 (run S*). Each output carries DC of several times I_B against a
  signal of I_B/4 peak, so this row is out of reach without trim.
- The offset current row is the same statistic of the offset bench's iout_na, whose mean over
  the 30 samples is -175 nA and whose standard deviation is 922 nA (run S*). The samples read
  -2078 to +1566 nA, with I_B from 13.3 to 20.3 uA on the rail's replica (ib_ua).
- The triode margin is vgs - vth - vds of the main triode device, smallest over the stack
  families of poles 1 to 3, the output mirror, the tuning generator and the rail. It is read in
  the schematic twin at the codes found on the extracted deck.
- The CMFB peaking is the highest closed-loop \|T/(1+T)\| over its value at the lowest frequency
  of the sweep, so 0 dB means that the response never rises above that value.
- The output resistance was not run on the present mirror. At the intermediate ratio of 66/28
  and 70/28 the block bench read 693 kOhm or more (NEECA verification outside CI, section 10).

Table 6 gives the codes of the 1.5 and 6 MHz settings at each corner and the edges they reach,
as the trim bench of run S printed them (code_1m5, edge_1m5_mhz, code_6m and edge_6m_mhz).

.. list-table:: Table 6. Codes of the 1.5 and 6 MHz settings
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - 1.5 MHz code
     - Edge (MHz)
     - Edge error (%)
     - 6 MHz code
     - Edge (MHz)
     - Edge error (%)
   * - tt
     - 39
     - 1.5136
     - 0.91
     - 157
     - 6.0165
     - 0.27
   * - ss_cold
     - 48
     - 1.4915
     - 0.57
     - 193
     - 6.0181
     - 0.30
   * - ss_hot
     - 51
     - 1.4901
     - 0.66
     - 207
     - 5.9902
     - 0.16
   * - ff_cold
     - 28
     - 1.5078
     - 0.52
     - 114
     - 6.0293
     - 0.49
   * - ff_hot
     - 32
     - 1.4839
     - 1.08
     - 125
     - 6.0122
     - 0.20

Mismatch moves the 6 MHz code. Over the 50 samples of run S at each of the two corners, the
trim6 bench found codes 163 to 213 at ss_cold and 182 to 225 at ss_hot (code_6m, run S*),
against 193 and 207 without mismatch.

5 Typical performance curves
----------------------------

Figure 1 shows the response at the 1.5 and 6 MHz settings at the five corners, from the trim
bench of run S with the poles extracted. It is generated by ``tools/plot_corners.py`` from that
run's spec folder.

.. figure:: response_corners.png

   Figure 1. i_out / i_in at the 1.5 MHz (dashed) and 6 MHz (solid) settings, five corners,
   run S.

Figure 2 shows the same two settings at tt, from the trim bench run by ``make`` on a clean clone
of commit 27e447e with the poles extracted. Its codes (39 and 157) are those of run S at tt.

.. figure:: response_tt.png

   Figure 2. i_out / i_in at tt, 1.8 V, 27 C.

6 Power-down (code 0)
---------------------

Code 0 turns off every stack of the poles, the output mirror and the replicas, whose current
falls below 0.1 uA. The CMFB amplifiers and the tuning and rail amplifiers stay biased from
iref, so the supply current is that of their tails. Table 7 gives the supply current through
vdd after a ramp from zero, with iref at 10 uA from its own source (run P). Run P was made on
the former circuit and was not rerun.

.. list-table:: Table 7. Supply current at code 0
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - vdd (V)
     - Supply current (uA)
     - vc (V)
     - vr (V)
   * - tt
     - 1.80
     - 74.1
     - 0.33
     - 0.49
   * - ss_cold
     - 1.62
     - 69.6
     - 0.31
     - 0.82
   * - ss_hot
     - 1.62
     - 72.9
     - 0.29
     - 0.41
   * - ff_cold
     - 1.98
     - 77.1
     - 0.40
     - 0.63
   * - ff_hot
     - 1.98
     - 71.5
     - 0.01
     - 1.36

The filter was not run with iref removed, nor stepped from code 0 to another code with the
supply on, so no figure is given for either case.

7 Behavioural model
-------------------

``model/neeca_int.va`` is a continuous-time Verilog-A model of the filter's blocks, compiled by
OpenVAF into one ``neeca_int.osdi`` for ngspice. It holds three modules: ``neeca_int`` (one
integrator), ``neeca_mir`` (the output mirror) and ``neeca_tune_m`` (the DAC and tuning
generator's map from the code to vc). ``model/neeca_model.sp`` joins three integrators and the
mirror exactly as the ladder of ``neeca`` does, with the same wire loads. The model carries the
signal only: every node rests at 0 V, and DC levels, the CMFBs, the rail and the supplies are
not modelled. Its inputs and outputs take the loads of Table 3, with vdd/2 as the signal
ground.

Each integrator is its equations. X has a floating integrating capacitance C and a DM
conductance g_in, and each side a capacitance C_X and a CM conductance g_cm to ground. Each
output sinks K g v_X (1 + A3 v_X^2) through a lag tau = C_e / g (the stack's excess phase),
with an output conductance g_o and capacitance C_o. The mirror has the input conductance g_m
and capacitance C_m (the pole of X_m), a differential gain G_m with its own lag and cubic term,
and an output conductance. g follows vc, and vc follows the code, through the block runs' own
table at eight knot codes (8 to 255). Every other quantity is a law in g fitted over the knots,
Q0 + Q1 u + Q2 u^2 + QI / u with u = g / 1 mS. Table 8 lists where each parameter comes from.
The block runs take the drawn poles as extracted and the other blocks as schematics, as the
sign-off configuration lists them.

.. list-table:: Table 8. Sources of the model's parameters
   :header-rows: 1
   :widths: 36 64

   * - Parameters
     - Block run at the same corner (``benches/model_rig.inc``, .ac 100 kHz to 1-10 MHz)
   * - g, and the code to vc to g tables
     - ``neeca_dac``, ``neeca_tune`` and ``neeca_rail`` at the knot code; g is the end pole's
       O1 transconductance
   * - g_in, C + C_X / 2, K1, K2, C_e of poles 1 and 3
     - ``neeca_int_end`` with a differential current into X, as pole 3 (O2 on) and as pole 1
       (O2 off), outputs held at vx
   * - the same of pole 2
     - ``neeca_int_mid`` in the same way, with 10 kOhm across X at DC only
   * - g_cm and C_X
     - each pole with a common-mode current into X and its CMFB open above 1 Hz
   * - g_o and C_o
     - ``neeca_int_end`` with an AC voltage on O1 and X at AC ground
   * - g_m, C_m, G_m, the mirror's lag, output conductance and capacitance
     - ``neeca_outmir`` driven at X_m, and at its outputs with X_m at AC ground
   * - cubic terms G3, A3 and B3
     - DC sweeps of the end pole's and the mirror's input currents over +-40 mV of X

The model bench fits the model afresh at each corner in every sign-off run and holds its edge
against the transistors' at the 1.5 and 6 MHz codes. In run S the model's edge lay 0.08 to
0.58 % above the transistors' edge of Table 6 at every corner and both codes (model bench,
edge_model_1m5_mhz and edge_model_6m_mhz). Table 9 gives the edges of run M, whose model bench
printed the same figures as that of run S.

.. list-table:: Table 9. Ripple-band edge, model against the transistors
   :header-rows: 1
   :widths: 16 12 14 14 12 12 14 14

   * - Corner
     - 1.5 MHz code
     - Transistors (MHz)
     - Model (MHz)
     - 6 MHz code
     - Transistors (MHz)
     - Model (MHz)
     - Worst error
   * - tt
     - 39
     - 1.5136
     - 1.5188
     - 157
     - 6.0165
     - 6.0246
     - +0.34 %
   * - ss_cold
     - 48
     - 1.4915
     - 1.4958
     - 193
     - 6.0181
     - 6.0247
     - +0.29 %
   * - ss_hot
     - 51
     - 1.4901
     - 1.4949
     - 207
     - 5.9902
     - 5.9951
     - +0.32 %
   * - ff_cold
     - 28
     - 1.5078
     - 1.5164
     - 114
     - 6.0293
     - 6.0355
     - +0.58 %
   * - ff_hot
     - 32
     - 1.4839
     - 1.4917
     - 125
     - 6.0122
     - 6.0204
     - +0.54 %

Runs W and I below were made on the former circuit and were not rerun. Over all 256
codes (run W), the model stayed within 0.55 % of the transistors at codes 48 to 255 and within
1.93 % at code 16 (ff_hot, 0.66 MHz). Figure 3 shows the edge against the code at the five
corners, and ``doc/code_sweep.csv`` tabulates it at every sixteenth code.

.. figure:: code_edge.png

   Figure 3. Ripple-band edge and ripple against the code, model (lines) with the transistor
   filter at six codes (circles), run W, former circuit.

Two tones at 1.0 and 1.2 MHz, each of peak I_B/8 (half the HD3 row's amplitude), gave IM3 of
-81.3 dBc (ss_cold) to -92.0 dBc (ff_hot) on the model at the 6 MHz setting, -87.0 dBc at tt,
against -87.1 dBc on the transistor filter at tt (run I). IM3 is the larger product at 0.8 or
1.4 MHz against the smaller tone, from a coherent FFT. Figure 4 shows the two spectra at tt.

.. figure:: im3_tt.png

   Figure 4. Output spectrum under two tones at 1.0 and 1.2 MHz, each of peak I_B/8, 6 MHz
   setting, tt, model and transistors (run I, former circuit).

The model is used in another deck by one library and the compiled model. ``make model``
compiles ``build/model/neeca_int.osdi`` and writes ``model/neeca_<corner>.lib`` for the five
corners, each holding that corner's .model cards and the subcircuit ``neeca_model``
(ports inp inn outp outn, parameter code):

::

   .include model/neeca_tt.lib
   XF  inp inn outp outn neeca_model code=153
   .control
   pre_osdi build/model/neeca_int.osdi
   ...
   .endc

The libraries in ``model/`` were written by ``make model`` in run M, on the present circuit
with poles 1, 2 and 3 extracted. Its model bench gave the model's edge 0.08 to 0.58 % from the
transistors' at the 1.5 and 6 MHz codes of the five corners (ff_cold the worst), the figures of
row model_cutoff in run S.

The model does not carry noise, mismatch, the common-mode loops, the supply or the start-up,
and it is fitted over codes 8 to 255 (codes 1 to 7 extend the end segments of its tables).

8 Layout
--------

All three poles are drawn by klayout.db scripts that share the primitives of
``layout/draw.py``, and each block holds its CMFB. The end-pole integrator ``neeca_int_end`` is a hard core
drawn by ``layout/neeca_int_end.py`` and placed twice in ``neeca``, as poles 1 and 3. It holds
both halves' stacks, the CMFB and the floating capacitor C1 as an array of eight cap_mim_m3_1
units of 25.3 um x 25.3 um. The output mirror, the DAC, the tuning generator and the rail are
schematics. In both blocks the dummy gates are on their body rails. A dummy beside a signal
strip is drawn as poly over field tied to the rail, so that LVS does not keep it as a device.
The extracted netlists carry wiring capacitance only. Table 10 gives the checks of run K; the
rows marked pytest are its tests, and the poly licons were counted by tools/poly_licon.py on
that clone's GDS.

.. list-table:: Table 10. Hard core neeca_int_end
   :header-rows: 1
   :widths: 30 40 30

   * - Check
     - Result
     - Tool
   * - Size
     - 134.9 um x 157.3 um (21224 um2)
     - KLayout, bounding box of the checked GDS
   * - DRC
     - no violations
     - Magic, drc(full), and KLayout, sky130A_mr.drc
   * - Poly contacts, licon.8 and licon.15
     - no markers among 311 poly licons (pytest)
     - KLayout, tools/poly_licon.py (sky130A_mr.drc runs neither outside areaid:core)
   * - LVS
     - circuits match, 50 devices and 15 ports
     - netgen
   * - Extraction
     - 1804 fF of wiring capacitance, no resistors
     - Magic
   * - Planted layout fault missing_gate_via2
     - caught by LVS
     - netgen
   * - Planted layout slip rz_head_shifted (pytest)
     - flagged, one marker of licon.8 and one of licon.15
     - KLayout, tools/poly_licon.py
   * - Core CMFB phase margin
     - 96.5 deg at worst (ff_hot, code 16), codes 16 and 255
     - whole filter with poles 1 and 3 extracted, Tian probe at each end pole's cmo-cmi joint

.. figure:: neeca_int_end.png

   Figure 5. Layout of neeca_int_end.

The middle pole ``neeca_int_mid`` (pole 2) is drawn by ``layout/neeca_int_mid.py``. Its PMOS are
fingers of 12.145/1 (W/L in um), 14 in S1, O1 and O2 and 15 in S2, so S2/S1 is exactly 15/14.
Its NMOS are four fingers of 7.5/0.8 as in the end poles (S2: 8.035/0.8), and each triode device
is one finger of 7.2/1.8 (S2: 7.715/1.8). These devices keep the end poles' widths, because in
the kit's model narrower fingers carry less current at the same gate voltage than the end poles'
and the tuning replicas' devices, which set g. The floating capacitor C2 is four cap_mim_m3_1
units of 27.11 um x 27.11 um in a 2 x 2 common-centroid array. Table 11 gives the checks of
run D. signoff runs no planted fault on the block; pytest plants the Rz slip of Table 10 in it.

.. list-table:: Table 11. Middle pole neeca_int_mid
   :header-rows: 1
   :widths: 30 40 30

   * - Check
     - Result
     - Tool
   * - Size
     - 248.0 um x 107.9 um (26774 um2)
     - KLayout, bounding box of the checked GDS
   * - DRC
     - no violations
     - Magic, drc(full), and KLayout, sky130A_mr.drc
   * - Poly contacts, licon.8 and licon.15
     - no markers among 257 poly licons (pytest)
     - KLayout, tools/poly_licon.py (sky130A_mr.drc runs neither outside areaid:core)
   * - LVS
     - circuits match, 46 devices and 14 ports
     - netgen
   * - Extraction
     - 1575 fF of wiring capacitance, no resistors
     - Magic
   * - Planted layout slip rz_head_shifted (pytest)
     - flagged, one marker of licon.8 and one of licon.15
     - KLayout, tools/poly_licon.py
   * - Middle pole CMFB phase margin (mid_cmfb_pm)
     - 103.7 deg at worst (ff_hot, code 16), codes 16 and 255
     - whole filter with pole 2 extracted, Tian probe at pole 2's cmo-cmi joint

Antenna rules and density rules were not run on either block.

.. figure:: neeca_int_mid.png

   Figure 6. Layout of neeca_int_mid.

9 Limitations
-------------

The following are not covered by this release.

- There is no logic. The code is static on pins, and no testbench steps the code while the
  filter runs.
- There is no automatic tuning. The code of a given edge differs by corner (Table 6) and by
  part, so it must be found by the system, and again whenever the temperature or the supply
  moves. A background master-integrator tuning loop, which would bring logic and an OpenROAD
  flow, is later work.
- Poles 1 to 3 are drawn, but the output mirror and the bias block (the DAC, the tuning
  generator and the rail) are still schematics with junction areas and ideal wire-load
  capacitors (for example 0.3 pF on vc and on vr). The mirror's own block-bench row waits for
  its layout. The poles' extraction has no wire resistance, and figures inside them come from
  the schematic twin.
- Noise is a small-signal estimate from .noise at the operating point of the 6 MHz code.
  ngspice's devices are silent in transient, so no noise was simulated under signal.
- The records of runs B, P, W and I and Figures 3 and 4 come from the former circuit (output
  mirror at 19/7, poles 1 and 3 extracted, pole 2 schematic), and run G from the circuit before
  the output mirror's present cascode bias. None of them was rerun. The libraries in ``model/``
  were regenerated on the present circuit (run M), Figure 1 was drawn from run S and Figure 2
  by ``make`` on the present circuit.
- The mismatch rows are run at ss_cold and ss_hot only, and the offset and CM rows at tt and
  code 128 only.
- The open items of the sign-off pending list stand. The corner crossings are run outside CI
  and are not CI rows, the dynamic range and offset stretch rows are unmet (Table 5), and the
  output mirror and the bias block are not drawn.
