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
code / (R C). Each pole has its own common-mode feedback (CMFB). The output mirror restores the
6 dB lost in the double termination. Poles 1 and 3 are one drawn hard core, placed twice.

The block diagram is shown below. A '+' path is a crossing of the differential pair.

::

   mixer Norton current                                                               ADC driver input
   inp/inn ==> X1 [pole 1: neeca_int_end] ==+V1==> X2 [pole 2: neeca_int_mid] ==+I2==> X3 [pole 3: neeca_int_end] ==> [neeca_outmir] ==> outp/outn
                C1, S1 diode = Rs        <==-I2==    C2, S2 cancels S1's loss  <==-V3==  C3, S1 diode = RL          gain 19/7
   b0..b7 --> [neeca_dac] --idac--> [neeca_tune: g = code / (9 R)] --> vc (every triode gate), vx (CM reference)
   iref (10 uA)      \--irail--> [neeca_rail: S1 replica, V_T = 12-69 mV] --> vr (every stack's rail)

The main features are:

- Ripple-band edge from 1.5 to 6 MHz at every corner, within 1.2 % of the target at the best
  code.
- Current input and current output, with a passband gain near 0 dB.
- HD3 of -73.2 dBc or better for a 1 MHz tone at the 6 MHz setting.
- 1.97 mW at tt, 1.8 V and 27 C, at the 6 MHz setting.
- Continuous-time, with no clock and no switched capacitor.
- The end-pole integrator as a hard core of 134.9 um x 157.3 um, clean in Magic and KLayout DRC
  and matched in netgen LVS.
- A Verilog-A model for system simulation, fitted from block runs at each corner, within
  0.45 % of the transistors' edge at the 1.5 and 6 MHz codes.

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
       least 77.3 mV of saturation margin (Table 5)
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
loads, positive for current out of outp into its load. In the passband it is in phase with the
Norton input current into inp and out of inn, so the passband gain i_out / i_in is positive.
The gain rows take the part of the output in phase with the input, so a swapped output pair
reads about -120 dB there (the planted fault outputs_swapped, caught at all five corners in run
S of Table 4).

The edge rises with the code, but the code that reaches a given edge depends on the corner
(Table 6) and on mismatch. The code must therefore be found by the system for each part.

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

The mixer's capacitance was also run at 0 and 2 pF a side at the five corners (NEECA
verification outside CI, section 5, extracted core). The edges stay within 1.84 % of 1.5 MHz and
0.44 % of 6 MHz, and the ripple at 6 MHz is 0.44 to 0.71 dB. Six crossings of the supply,
temperature and passive ranges beyond these corners were run once outside CI (same record,
section 4). Start-up at ss, 1.62 V, -40 C with res and cap low, code 255, settled in 25.8 us
there. The rail's pass device was then doubled in width, after which the case settles in
14.5 us and every figure met its row at the crossings.

4 Electrical characteristics
----------------------------

The figures come from the runs of Table 4. Each is marked by its basis: "extracted core" where
the whole filter was simulated with poles 1 and 3 as the extracted core (capacitance only) and
every other block as its schematic, "schematic" for a block bench, "layout" for the drawn
core's checks, and "model" for the behavioural model of section 7, whose parameters come from
block runs with the extracted core.

.. list-table:: Table 4. Runs
   :header-rows: 1
   :widths: 8 50 42

   * - Run
     - What was run
     - Basis
   * - S
     - sign-off run of commit 6d25451 (signoff run signoff/neeca.toml), five corners and the
       mismatch samples; the circuit is unchanged since, and the clean-clone sign-off run of
       this release gave the same figures for every row
     - extracted core, with the other blocks as schematics with kit models, junction areas
       and estimated wire loads
   * - S*
     - figures printed in the bench logs of run S that no row judges, or computed here from
       those logs as stated in the notes
     - extracted core
   * - K
     - sign-off run of commit 6d25451 (signoff run signoff/neeca_core.toml), the drawn core
     - layout, and its row on the extracted core
   * - B
     - ``make blocks``, the output mirror's block bench (NEECA verification outside CI,
       section 2)
     - schematic
   * - M
     - the model bench at the five corners (``signoff sim signoff/neeca.toml model``), the
       bench that CI runs (NEECA verification outside CI, section 6)
     - model, held against the extracted core
   * - P
     - the power-down bench at the five corners (``signoff sim signoff/neeca.toml pdown``,
       NEECA verification outside CI, section 9)
     - extracted core
   * - W
     - ``make sweep``, the model at all 256 codes with the transistors at six codes
       (NEECA verification outside CI, section 7)
     - model, and extracted core for the check
   * - I
     - ``make im3``, two tones on the model at the five corners and on the transistors at tt
       (NEECA verification outside CI, section 8)
     - model, and extracted core at tt

Note that the sign-off table of run S labels its rows "on the schematic", although every
bench of that run simulated the core as extracted by Magic.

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
     - 0.34
     - 0.34
     - 1.20 (ff_cold)
     - %
     - <= 5
     - extracted core
     - S
   * - Edge error, 6 MHz setting
     - best code
     - 0.10
     - 0.24
     - 0.42 (ff_cold)
     - %
     - <= 5
     - extracted core
     - S
   * - Passband ripple
     - 6 MHz setting
     - 0.47
     - 0.62
     - 0.68 (ss_hot)
     - dB
     - <= 1.0
     - extracted core
     - S
   * - Passband ripple
     - 1.5 MHz setting
     - 0.42
     - 0.42
     - 0.49 (ss_cold)
     - dB
     - none
     - extracted core
     - S*
   * - Attenuation at 3 x the edge
     - 1.5 MHz setting
     - 27.2 (ff_hot)
     - 29.9
     - 30.4
     - dB
     - >= 25
     - extracted core
     - S
   * - Attenuation at 3 x the edge
     - 6 MHz setting
     - 30.7 (ff_hot)
     - 31.4
     - 31.6
     - dB
     - >= 25
     - extracted core
     - S
   * - Passband gain, in phase with the input
     - 1 MHz tone (.tran), 6 MHz setting
     - -0.03
     - 0.43
     - 0.58 (ss_cold)
     - dB
     - -1 to +1
     - extracted core
     - S
   * - Phase of the output's fundamental
     - as above
     - -22.6
     - -22.4
     - -22.1
     - deg
     - none
     - extracted core
     - S*
   * - Gain magnitude at 1 MHz
     - .ac, 6 MHz setting
     - 0.64
     - 1.11
     - 1.27 (ss_cold)
     - dB
     - none
     - extracted core
     - S*
   * - Highest passband gain
     - .ac, 6 MHz setting
     - 0.75
     - 1.35
     - 1.50 (ss_hot)
     - dB
     - none
     - extracted core
     - S*
   * - Gain at 100 kHz, in phase with the input
     - 1.5 MHz setting
     - -0.79 (ff_hot)
     - 0.04
     - 0.32
     - dB
     - -1 to +1
     - extracted core
     - S
   * - HD3
     - 1 MHz tone of peak I_B/4, 6 MHz setting
     - -83.5
     - -79.7
     - -73.2 (ss_cold)
     - dBc
     - <= -38
     - extracted core
     - S
   * - Branch bias I_B
     - pole 2's S1, 6 MHz code
     - 15.4
     - 22.2
     - 29.6
     - uA
     - none
     - extracted core
     - S*
   * - Power
     - 6 MHz setting, idle
     - 1.55 (ff_cold)
     - 1.97
     - 2.32 (ss_hot)
     - mW
     - <= 3.4 at tt
     - extracted core
     - S, S*
   * - Mismatch, edge error
     - 6 MHz setting, 50 samples each at ss_cold and ss_hot
     - 0.004
     - n/a
     - 0.35 (ss_hot)
     - %
     - <= 5
     - extracted core
     - S
   * - Mismatch, ripple
     - as above
     - 0.33
     - n/a
     - 1.07 (ss_cold)
     - dB
     - <= 1.5
     - extracted core
     - S
   * - Model edge against the transistors, magnitude
     - the transistors' 1.5 and 6 MHz codes
     - 0.01 (ss_cold, 6 MHz)
     - 0.45
     - 0.45 (tt, 1.5 MHz)
     - %
     - <= 3
     - model
     - M
   * - Largest edge step between adjacent codes
     - 1.5 to 6 MHz, all 256 codes
     - 2.16 (ss_hot)
     - 2.83
     - 3.74 (ff_cold)
     - %
     - <= 4.2
     - model
     - M
   * - Two-tone IM3
     - 1.0 and 1.2 MHz, each of peak I_B/8, 6 MHz setting
     - -92.0 (ff_hot)
     - -87.0
     - -81.3 (ss_cold)
     - dBc
     - none
     - model
     - I
   * - Two-tone IM3
     - as above, tt
     - n/a
     - -87.1
     - n/a
     - dBc
     - none
     - extracted core
     - I
   * - Supply current at code 0
     - power-down, iref at 10 uA
     - 69.6 (ss_cold)
     - 74.1
     - 77.1 (ff_cold)
     - uA
     - none
     - extracted core
     - P
   * - Integrated output noise
     - 1 kHz to the edge, 6 MHz setting
     - 26.3
     - 33.1
     - 39.2
     - nA rms
     - none
     - extracted core
     - S*
   * - Dynamic range (stretch), unmet
     - against a sine of peak I_B/4
     - 40.3 (ff_cold)
     - 41.5
     - 42.5
     - dB
     - >= 60
     - extracted core
     - S
   * - Dynamic range at full scale
     - against a sine of peak I_B
     - 52.4
     - 53.5
     - 54.6
     - dB
     - none
     - extracted core
     - S*
   * - Output offset, mean +/- 3 sigma (stretch), unmet
     - tt, code 128, 30 samples, share of I_B/4
     - -110.4
     - n/a
     - +101.8
     - %
     - -5 to +5
     - extracted core
     - S
   * - Output offset current
     - as above
     - -4.95
     - -0.25 (mean)
     - +4.46
     - uA
     - none
     - extracted core
     - S*
   * - CMFB phase margin, pole 1
     - codes 16 and 255
     - 96.3 (ff_cold, 16)
     - 96.5 / 99.3
     - 102.2
     - deg
     - >= 45
     - extracted core
     - S
   * - CMFB phase margin, pole 2
     - codes 16 and 255
     - 104.1 (ff_hot, 16)
     - 104.7 / 106.0
     - 107.9
     - deg
     - >= 45
     - extracted core
     - S
   * - CMFB phase margin, pole 3
     - codes 16 and 255
     - 96.8 (ff_hot, 16)
     - 97.3 / 99.4
     - 102.6
     - deg
     - >= 45
     - extracted core
     - S
   * - CMFB DC loop gain, poles 1 to 3
     - codes 16 and 255
     - 30.2 (pole 2, ff_hot, 16)
     - 41.4 to 48.2
     - 54.7
     - dB
     - >= 20
     - extracted core
     - S
   * - CMFB gain margin, poles 1 to 3
     - codes 16 and 255
     - 33.3 (pole 1, ss_cold, 255)
     - 41.0 to 46.1
     - 51.2
     - dB
     - >= 10
     - extracted core
     - S
   * - CMFB closed-loop peaking, poles 1 to 3
     - codes 16 and 255
     - 0
     - 0
     - 0
     - dB
     - <= 3
     - extracted core
     - S
   * - Core CMFB phase margin
     - codes 16 and 255, core's configuration
     - 96.3 (ff_cold, 16)
     - 96.5 / 99.3
     - 102.2
     - deg
     - >= 45
     - extracted core
     - K
   * - Tuning loop phase margin
     - codes 16 and 255
     - 57.0 (ss_cold, 16)
     - 63.4 / 84.6
     - 87.1
     - deg
     - >= 45
     - extracted core
     - S
   * - Rail loop phase margin
     - codes 16 and 255
     - 60.8 (ff_cold, 255)
     - 74.3 / 61.8
     - 95.5
     - deg
     - >= 45
     - extracted core
     - S
   * - Start-up settling time
     - supply and iref ramp, codes 16 and 255
     - 6.24
     - 7.28 / 11.0
     - 17.4 (ff_hot, 255)
     - us
     - <= 20
     - extracted core
     - S
   * - Start-up bias error
     - as above
     - 0.014
     - 0.051 / 0.014
     - 0.134 (ss_cold, 255)
     - %
     - <= 2
     - extracted core
     - S
   * - Pole 2 residual conductance
     - each corner's 6 MHz code, share of g
     - -0.55
     - -0.27
     - +1.54 (ff_hot)
     - %
     - -2 to +2
     - extracted core
     - S
   * - Triode margin
     - 1.5 MHz code
     - 36.8 (ss_cold)
     - 98.9
     - 143.7
     - mV
     - >= 0
     - extracted core
     - S
   * - Triode margin
     - 6 MHz code
     - 84.0 (ss_cold)
     - 192.4
     - 338.1
     - mV
     - >= 0
     - extracted core
     - S
   * - CM(X) - vx under mismatch, largest of the three poles
     - tt, code 128, 30 samples
     - 3.1
     - n/a
     - 12.7
     - mV
     - <= 20
     - extracted core
     - S
   * - Output saturation margin
     - outputs at vdd/2, codes 16 and 255
     - 77.3 (ff_hot, 16)
     - 108.0 / 113.9
     - 151.2
     - mV
     - >= 50
     - extracted core
     - S
   * - CM current into the loads, share of the sinks' DC
     - as above
     - 0.00
     - 1.89 / 0.16
     - 7.62 (ff_hot, 16)
     - %
     - -10 to +10
     - extracted core
     - S
   * - Output resistance
     - at vdd/2, codes 16 and 255
     - 757 (ff_hot, 255)
     - 12655 / 826
     - 14278 (ss_hot, 16)
     - kOhm
     - none
     - schematic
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

The notes below explain the rows that need it.

- The edge is the highest frequency with a gain within 0.5 dB of the highest passband gain, and
  the ripple is measured from a hundredth of the target up to the edge.
- The passband gain row takes the part of the output's fundamental in phase with the input.
  At 1 MHz the output lags by about 22 deg at the 6 MHz setting, so the magnitude of the
  response is about 0.7 dB higher than the row. The magnitude at 1 MHz and the highest passband
  gain are read from the trim bench's .ac response (response.txt of run S).
- I_B is read from pole 2's S1 PMOS in the tone bench. The power row's limit holds at tt alone,
  and the other corners' figures are printed by the same bench.
- The integrated output noise is onoise / 2 kOhm from .noise at the 6 MHz code, with the
  mixer's 100 kOhm noiseless, integrated from 1 kHz to the ripple-band edge of the trim bench.
  It was computed from onoise.txt of run S and reproduces the dynamic range row to 0.001 dB.
- The dynamic range row refers that noise to a sine of peak I_B/4, the HD3 test level. The
  full-scale figure refers the same noise to a sine of peak I_B (modulation index 1), the full
  scale usually quoted for current-mode integrators, and is 12.0 dB above the row. The
  distortion at that level was not measured, and a dynamic range at a stated distortion (for
  example 1 % THD) cannot be derived, because the tone bench runs one level only.
- The offset row is the mean of the differential output current over 30 mismatch samples,
  plus and minus 3 sigma, against each sample's I_B/4. The currents were computed from the 30
  offset logs of run S (mean -0.25 uA, sigma 1.57 uA). Each output carries about 8 I_B of DC
  for a signal of I_B/4 peak, so this row is out of reach without trim.
- The triode margin is vgs - vth - vds of the main triode device, smallest over the stack
  families of pole 2, the output mirror, the tuning generator and the rail. The devices of the
  drawn core are renumbered by extraction and are not probed.
- The CMFB peaking is the highest closed-loop \|T/(1+T)\| over its value at the lowest frequency
  of the sweep, so 0 dB means that the response never rises above that value.

The trim bench finds the codes of Table 6 at each corner, with the edges that they give and the
branch bias at the 6 MHz code (run S*). Over the mismatch samples the 6 MHz code spans 158 to
229 at ss_cold and 176 to 235 at ss_hot.

.. list-table:: Table 6. Codes of the 1.5 and 6 MHz settings
   :header-rows: 1
   :widths: 16 16 17 16 17 18

   * - Corner
     - 1.5 MHz code
     - Edge (MHz)
     - 6 MHz code
     - Edge (MHz)
     - I_B at 6 MHz (uA)
   * - tt
     - 38
     - 1.495
     - 153
     - 5.986
     - 22.2
   * - ss_cold
     - 48
     - 1.518
     - 187
     - 5.984
     - 23.0
   * - ss_hot
     - 50
     - 1.495
     - 202
     - 5.987
     - 29.6
   * - ff_cold
     - 28
     - 1.518
     - 111
     - 5.975
     - 15.4
   * - ff_hot
     - 32
     - 1.485
     - 123
     - 6.006
     - 20.8

5 Typical performance curves
----------------------------

Figure 1 shows the response at the 1.5 and 6 MHz settings at the five corners, from the trim
bench of run S (extracted core). It is generated by ``tools/plot_corners.py`` from the
sign-off spec folder.

.. figure:: response_corners.png

   Figure 1. i_out / i_in at the 1.5 MHz (dashed) and 6 MHz (solid) settings, five corners,
   run S.

Figure 2 shows the same two settings at tt, from the trim bench run by ``make`` with the
extracted core. Its codes (38 and 153) are those of run S.

.. figure:: response_tt.png

   Figure 2. i_out / i_in at tt, 1.8 V, 27 C.

6 Power-down (code 0)
---------------------

Code 0 turns off every stack of the poles, the output mirror and the replicas, whose current
falls below 0.1 uA. The CMFB amplifiers and the tuning and rail amplifiers stay biased from
iref, so the supply current is that of their tails. Table 8 gives the supply current through
vdd after a ramp from zero, with iref at 10 uA from its own source (run P, extracted core).

.. list-table:: Table 8. Supply current at code 0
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
Q0 + Q1 u + Q2 u^2 + QI / u with u = g / 1 mS. Table 9 lists where each parameter comes from.

.. list-table:: Table 9. Sources of the model's parameters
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
against the transistors' at the 1.5 and 6 MHz codes. Table 10 gives the result (run M).

.. list-table:: Table 10. Ripple-band edge, model against the transistor filter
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
     - 38
     - 1.4950
     - 1.5017
     - 153
     - 5.9857
     - 5.9812
     - +0.45 %
   * - ss_cold
     - 48
     - 1.5176
     - 1.5227
     - 187
     - 5.9838
     - 5.9844
     - +0.34 %
   * - ss_hot
     - 50
     - 1.4948
     - 1.5003
     - 202
     - 5.9874
     - 5.9828
     - +0.37 %
   * - ff_cold
     - 28
     - 1.5180
     - 1.5247
     - 111
     - 5.9745
     - 5.9727
     - +0.44 %
   * - ff_hot
     - 32
     - 1.4848
     - 1.4810
     - 123
     - 6.0062
     - 6.0203
     - -0.26 %

Over all 256 codes (run W), the model stays within 0.55 % of the transistors at codes 48 to
255 and within 1.93 % at code 16 (ff_hot, 0.66 MHz). Figure 4 shows the edge against the code
at the five corners, and ``doc/code_sweep.csv`` tabulates it at every sixteenth code.

.. figure:: code_edge.png

   Figure 4. Ripple-band edge and ripple against the code, model (lines) with the transistor
   filter at six codes (circles), run W.

Two tones at 1.0 and 1.2 MHz, each of peak I_B/8 (half the HD3 row's amplitude), give IM3 of
-81.3 dBc (ss_cold) to -92.0 dBc (ff_hot) on the model at the 6 MHz setting, -87.0 dBc at tt,
against -87.1 dBc on the transistor filter at tt (run I). IM3 is the larger product at 0.8 or
1.4 MHz against the smaller tone, from a coherent FFT. Figure 5 shows the two spectra at tt.

.. figure:: im3_tt.png

   Figure 5. Output spectrum under two tones at 1.0 and 1.2 MHz, each of peak I_B/8, 6 MHz
   setting, tt, model and transistors (run I).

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

The model does not carry noise, mismatch, the common-mode loops, the supply or the start-up,
and it is fitted over codes 8 to 255 (codes 1 to 7 extend the end segments of its tables).

8 Layout
--------

The end-pole integrator ``neeca_int_end``, with its CMFB inside, is a hard core drawn by
``layout/neeca_int_end.py`` with klayout.db. It holds both halves' stacks, the CMFB and the
floating capacitor C1 as an array of eight cap_mim_m3_1 units of 25.3 um x 25.3 um. The core is
placed twice in ``neeca``, as poles 1 and 3, and every other block is schematic. Table 7 gives
the checks of run K. The extracted netlist carries wiring capacitance only.

.. list-table:: Table 7. Hard core neeca_int_end
   :header-rows: 1
   :widths: 30 40 30

   * - Check
     - Result
     - Tool
   * - Size
     - 134.9 um x 157.3 um (21224 um2)
     - KLayout, bounding box of the checked GDS
   * - DRC
     - no errors
     - Magic, drc(full)
   * - DRC
     - no violations
     - KLayout, sky130A_mr.drc (FEOL, BEOL, off-grid)
   * - LVS
     - circuits match uniquely, 50 devices and 15 ports
     - netgen
   * - Extraction
     - 1814 fF of wiring capacitance, no resistors
     - Magic
   * - Planted layout fault missing_gate_via2
     - caught by LVS
     - netgen
   * - Core CMFB phase margin
     - 96.3 deg at worst (ff_cold, code 16)
     - whole filter with the core extracted

Antenna rules and density rules were not run on the core.

.. figure:: neeca_int_end.png

   Figure 3. Layout of neeca_int_end.

9 Limitations
-------------

The following are not covered by this release.

- There is no logic. The code is static on pins, and no testbench steps the code while the
  filter runs.
- There is no automatic tuning. The code of a given edge differs by corner (Table 6) and by
  part, so it must be found by the system. A background master-integrator tuning loop, which
  would bring logic and an OpenROAD flow, is later work.
- Only the end-pole core is drawn. Pole 2, the DAC, the tuning generator, the rail, the output
  mirror and the CMFB of pole 2 are schematics with junction areas and ideal wire-load
  capacitors (for example 0.3 pF on vc and on vr). The core's extraction has no wire
  resistance.
- Noise is a small-signal estimate from .noise at the operating point of the 6 MHz code.
  ngspice's devices are silent in transient, so no noise was simulated under signal.
- The passband gain row is the in-phase part of the output. By magnitude the response at
  1 MHz reaches 1.27 dB (ss_cold), and the highest passband gain 1.50 dB (ss_hot), at the 6 MHz
  setting (Table 5).
- The mismatch rows are run at ss_cold and ss_hot only, and the offset and CM rows at tt and
  code 128 only.
- The open items of the sign-off pending list stand: the corner crossings are run outside CI
  and are not CI rows, the dynamic range and offset stretch rows are unmet (Table 5), and the
  passband gain by magnitude is above 1 dB at the slow corners (above).
