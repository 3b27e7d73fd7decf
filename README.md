# NEECA: current-mode channel filter for SKY130

NEECA is a fully differential third-order 0.5 dB Chebyshev low-pass channel filter for the
baseband of a multi-standard receiver, on SKY130 (1.62-1.98 V, -40 to 85 C). It sits between
the quadrature mixer's current output and the ADC driver, works in current mode, and is tuned
from 1.5 to 6 MHz by an 8-bit code on pins, through one voltage vc on the triode NMOS devices
under every inverter stack. No capacitor is switched. Every stack is a complementary inverter
(two saturated devices) standing on a triode NMOS, and every stack runs from a regulated rail
vr that holds its triode device's Vds at V_T.

The datasheet is [doc/datasheet.rst](doc/datasheet.rst): pins, operating conditions, the
electrical characteristics over the five corners, power-down, the behavioural model and the
layout, each figure marked model, schematic or extracted. The requirements are in the
specification, kept beside the project with the locked limits that `signoff/*.limits.toml`
copy unchanged. The design review and the faults found while the circuit was closed are in
[doc/design_review.rst](doc/design_review.rst), the design failures met on the way in
[doc/failures.md](doc/failures.md), and the runs made outside CI in
[doc/verification.md](doc/verification.md).

## 1 Block diagram

```
 mixer Norton current                                                               ADC driver input
 inp/inn ==> X1 [pole 1: neeca_int_end] ==+V1==> X2 [pole 2: neeca_int_mid] ==+I2==> X3 [pole 3: neeca_int_end] ==> [neeca_outmir] ==> outp/outn
              C1, S1 diode = Rs        <==-I2==    C2, S2 cancels S1's loss  <==-V3==  C3, S1 diode = RL          gain 65/28
 b0..b7 --> [neeca_dac] --idac--> [neeca_tune: g = code / (9 R)] --> vc (every triode gate), vx (CM reference)
 iref (10 uA)      \--irail--> [neeca_rail: S1 replica, V_T = 12-69 mV] --> vr (every stack's rail)
```

Each pole is a current-mirror integrator: the floating MIM capacitor sits on the diode input
node X, and the output stacks mirror S1 into the next pole. A '+' path is a crossing of the
pair. In the end poles a CM-only pair (SD, a diode of half S1, and SX, a cross stack of half S1)
gives the common mode X1 = -X2 = X3 a restoring conductance, so the three poles cannot latch.
Each pole's CMFB (`neeca_cmfb`) senses CM(X) against vx and trims the stacks on its own X. Its
output `cmo` and the trim gates `cmi` are joined in the top, as are the tuning amplifier's
output and vc and the rail amplifier's output and the pass gate, so a bench can break any loop.
`neeca_tune` servoes the stacks' conductance g, not their current, so the edge goes as code /
(R C). The output mirror's outputs face only NMOS sinks on their own triode devices and PMOS
sources from vdd. Its NMOS diodes are cascoded like its sinks, so its gain does not move with
the code, and its cascode biases copy the mean of both diodes, so the DC that pole 3 delivers
into it under mismatch does not move them. Its start-up senses the PMOS sources' current, so it
lifts the mirror out of its zero-current state after a slow supply ramp too. Poles 1 and 3 are
one drawn hard core, `layout/neeca_int_end.py`, and pole 2 is drawn by
`layout/neeca_int_mid.py`; the two scripts share the primitives of `layout/draw.py`.

![layout of the end-pole core](doc/neeca_int_end.png)

![layout of the middle pole](doc/neeca_int_mid.png)

## 2 Results

Table 1 gives the worst figure of every row over the five corners (tt, ss_cold, ss_hot, ff_cold,
ff_hot), from the clean-clone run of commit a0b8efd (`signoff run` on signoff/neeca.toml,
neeca_core.toml and neeca_mid.toml), and the dynamic range from the noise bench at the five
corners on commit d723f1e, whose deck keeps the Sparse solver that .noise needs. Poles 1, 2 and
3 are extracted (capacitance only), and every other block is its schematic with kit models,
junction areas and wire-load estimates.

Table 1. Worst figures over the corners.

| row | worst | where | limit |
|---|---|---|---|
| edge at 6 MHz, typical | 0.27 % | tt | <= 5 % |
| edge at 1.5 / 6 MHz | 1.08 / 0.49 % | ff_hot / ff_cold | <= 5 % |
| ripple, 6 MHz setting | 0.65 dB | ss_hot | <= 1.0 dB |
| attenuation at 3 x the edge, 1.5 / 6 MHz | 27.3 / 30.4 dB | ff_hot | >= 25 dB |
| HD3, 1 MHz tone of I_B/4 peak | -72.4 dBc | ss_cold | <= -38 dBc |
| passband gain by magnitude, 1 MHz, 6 MHz setting | +0.27 to +0.62 dB | ff_hot, ss_hot | 0 +/- 1 dB |
| power, 6 MHz setting | 1.83 mW | tt | <= 3.4 mW |
| mismatch, 50 samples at ss_cold and ss_hot: edge / ripple | 0.43 % / 1.27 dB | ss_hot / ss_cold | <= 5 % / 1.5 dB |
| CMFB phase margin, codes 16 and 255 | 96.4 deg | ff_cold, pole 1, code 16 | >= 45 deg |
| core's / middle pole's CMFB phase margin (drawn blocks) | 96.5 / 103.7 deg | ff_hot, code 16 | >= 45 deg |
| start-up settling / bias error | 16.3 us / 0.13 % | ff_hot / ss_cold, code 255 | <= 20 us / 2 % |
| tuning / rail loop phase margin | 59.6 / 59.0 deg | ss_cold code 16 / ss_cold code 255 | >= 45 deg |
| model's edge against the transistors, 1.5 / 6 MHz codes (model) | 0.58 % | ff_cold | <= 3 % |
| dynamic range (stretch) | 40.6 dB | ff_cold | >= 60 dB, unmet |
| output offset, 3 sigma (stretch) | 67 % | tt, code 128 | 5 %, unmet |

The project's own rows in signoff/neeca.toml hold too: pole 2's residual -0.84 to +1.22 % of g
with pole 2 extracted, triode margins at least 30.9 mV (1.5 MHz code, the mirror at ss_cold) and
81.0 mV (6 MHz code), CM(X) - vx under mismatch 12.9 mV, CMFB DC loop gain at least 30.7 dB,
gain margin at least 32.5 dB and no CM peaking, gain by magnitude at 100 kHz of the 1.5 MHz
setting -0.67 to +0.16 dB, output saturation margin 84.0 mV (ss_cold, code 16) and CM current
6.5 % (ff_hot, code 16) at worst, the mirror_dc rows with 15 uA drawn out of and pushed into
each mirror input at the slow corners (edge within 0.46 %, ripple at most 0.65 dB, gain -0.62 to
+0.69 dB), the filter started from supply ramps of 20 and 200 us and from the output mirror's
zero-current state at full supply, whose supply current settles within 2 % of its operating
point in 9.92 us at worst (ff_hot, 6 MHz code, 20 us ramp), and the largest edge step between
adjacent codes over 1.5-6 MHz, from the model at all 256 codes, 3.77 % (ff_cold) against 4.2 %.
Over both settings and the five corners the gain by magnitude spans -0.67 to +0.62 dB (1.28 dB).
The highest passband gain G_max, a record beside the rows, is +0.39 to +0.91 dB at the 6 MHz
setting and -0.65 to +0.21 dB at the 1.5 MHz setting. The 6 MHz setting takes code 114 (ff_cold)
to 207 (ss_hot), tt 157, and the 1.5 MHz setting code 28 to 51. The code is found for each part
and found again when the temperature or the supply moves.

`make` runs the trim and tone benches at tt and prints their table (figure 1 is its plot).

![response at tt](doc/response_tt.png)

## 3 Pins (`neeca`)

The pins are listed in Table 2.

Table 2. Pins.

| pin | direction | function |
|---|---|---|
| inp, inn | in (current) | the mixer's differential output current, into X1 of pole 1 |
| outp, outn | out (current) | the differential output current into the ADC driver's input at vdd/2 |
| iref | in (current) | 10 uA reference, sunk into the DAC's master diode |
| b0..b7 | in (logic) | the tuning code, b0 the LSB, vdd-level and static |
| vdd, vss | supply | 1.62-1.98 V |

The input current i_in is the loop current into inp and out of inn. The output current is
i_out = (i(outp) - i(outn)) / 2, where i(outp) is the current from the mirror into the load at
outp, and the passband gain i_out / i_in is positive: an input current into inp gives more
current out of outp into its load. The benches read i_out as (v(outp) - v(outn)) / 2 kOhm and take
the gain as the magnitude of the output's fundamental over the input's, or -120 dB where its
phase is more than 90 deg from the input's, so a swapped output pair reads -120 dB. Code 0
turns every stack off (its current falls below 0.1 uA); the amplifiers stay biased from iref.

## 4 Set-up

```
make             # trim and tone at tt, their results table and doc/response_tt.png
make test        # the CI command: the layouts, pytest, signoff run on each configuration
make sim BENCH=x CORNER=y   # one bench at one corner
make blocks      # block benches of the tuning generator, output mirror and integrator
make crossings   # the specification's corner crossings and the mixer at 0 and 2 pF
make layout      # build/layout/neeca_int_end.gds and neeca_int_mid.gds (make and make sim build them too)
make layout-png  # doc/neeca_int_end.png and doc/neeca_int_mid.png from the GDS
make model       # build/model/neeca_int.osdi and model/neeca_<corner>.lib, fitted at five corners
make sweep       # the model at all 256 codes, five corners: doc/code_sweep.csv, doc/code_edge.png
make im3         # two-tone IM3 on the model, and on the transistors at tt: doc/im3_tt.png
make gains       # the passband gain stage by stage at both settings, five corners
```

The cells need the kit's continuous ngspice library under libs.tech/combined. The binned
library under libs.tech/ngspice has no bin above W = 7 um and stops at the first wide stack
device with "could not find a valid modelname". Another deck, run from the project's root,
includes the filter as below (`tests/test_readme_deck.py` runs these lines):

```spice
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
```

The behavioural model (`model/neeca_int.va`, OpenVAF) goes into another ngspice deck with one
library and the compiled model, as below; section 7 of the datasheet gives its equations, the
source of each parameter and its agreement with the transistors.

```
.include model/neeca_tt.lib
XF  inp inn outp outn neeca_model code=153
.control
pre_osdi build/model/neeca_int.osdi
.endc
```

`make` installs numpy, scipy, pytest and matplotlib into build/venv on first use. It needs
PDK_ROOT (the parent of sky130A), ngspice, openvaf, klayout's Python module and `signoff` on
PATH, and fails with a clear message without them.

## 5 Sign-off

The project needs the `signoff` command, which is installed on this machine and is not part of
the project. `make test` runs `signoff run` whole on each configuration in signoff/
(`neeca.toml`, the whole filter with poles 1, 2 and 3 extracted, kind models;
`neeca_core.toml`, the drawn end-pole core, and `neeca_mid.toml`, the drawn middle pole, kind
analog), after the layouts and pytest, and prints signoff/pending, the list of every row not yet
met and every part not yet built, each with its reason. Only the last line `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that all that failed is on the pending list. signoff's drc runs
the kit's sky130A_mr.drc and Magic's full rules. That deck has no rule on poly's enclosure of a
licon and checks npc's enclosure of a poly licon only inside areaid:core, and Magic's rules
passed a poly licon 0.095 um inside npc's edge. So pytest checks the kit's rules licon.8 (poly
encloses a licon by 0.05 um) and licon.15 (npc encloses a poly licon by 0.1 um), as the kit's
sky130A.lydrc writes them, on both drawn blocks with `tools/poly_licon.py`
(tests/test_poly_licon.py).

CI (`.ci/run`) installs what it uses and runs `make test`. On a clean clone of commit 387d312
with 8 cores and an empty HOME, the last run took 51.0 minutes for `make test` and 0.4 minutes
for the installs, past CI's 30-minute aim. pytest took 1.3 minutes (357 tests pass), and by
signoff's item times signoff/neeca.toml took 33.6 minutes for its rows and 12.5 minutes for its
two planted faults, neeca_core.toml 3.2 minutes and neeca_mid.toml 0.9 minutes; all three ended
SIGNOFF PASS with the two stretch rows printed unmet. By the run folders' file times the
simulations took about 19,000 core-seconds: 15,200 for neeca.toml's rows (trim6's 100 mismatch
runs 4,520, model 2,720, cmfb 2,040, loops 1,130, powerup 1,070, tone 930), 2,730 for the
faults, whose tuning slip runs the model bench at five corners (2,240), and 1,070 for the two
drawn blocks' rows. Its benches are those of commit bdad584, whose clean-clone run took 31.1
minutes (rows 19.7, faults 7.7) and about 12,000 core-seconds, and of commit 82d88ea but for the
noise deck's solver line, 26.3 minutes and about 9,800 core-seconds. The benches named here took
1.2-1.9 times as long as in the run of bdad584, with the same benches, so the machine's speed or
load moves the minutes by that much; the cause was not traced. The run of commit c8db298, before
powerup, took 24.8 minutes, and that of commit c7d4a93 98.7 minutes; the shorter code search,
the held transients' 100 ns step and the KLU solver make that difference (doc/failures.md, entry
62).

## 6 Layout of the project

- `cells/`: one hand-written SPICE subcircuit a block (`neeca`, `neeca_int_end`,
  `neeca_int_mid`, `neeca_cmfb`, `neeca_dac`, `neeca_tune`, `neeca_rail`, `neeca_outmir`).
- `model/`: the Verilog-A model, the model filter's subcircuit and the generated corner
  libraries.
- `layout/`: the klayout.db scripts of the end-pole core and the middle pole, and the
  primitives that they share (`draw.py`).
- `benches/`: the sign-off benches, and `benches/blocks/` for block benches outside signoff.
- `neeca/`: measurement and search code (numpy, scipy), tested in `tests/`.
- `signoff/`: the configurations, the locked limits (copied unchanged) and the pending list.
- `tools/`: the results table, the plots, the block benches' corner headers and the check of
  the kit's poly-contact rules (`poly_licon.py`).
- `doc/`: the datasheet, the design review, the failure record, the runs outside CI and the
  generated plots and sweep table.
