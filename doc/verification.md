# NEECA verification outside CI

These runs are made once, by hand, with the commands given in each section. CI does not run
them; every figure below names its run and whether poles 1 and 3 were the extracted core
(capacitance only) or the schematic. Everything else is the schematic with kit models,
junction areas and the wire-load estimates of `cells/neeca.sp`.

## 1 Excess phase of one integrator

The end pole was run alone at each corner's 6 MHz code, with vc, vx and vr from the DAC,
tuning generator and rail, a differential AC current into X and the O1 outputs into a source
held at vx. H = i_out / i_in is fitted to H(0) / (1 + j w tau) at 100 kHz, and the excess
phase is the difference at 6 MHz. The stack devices (PMOS L 1, NMOS L 0.8) were frozen on this
run, because every corner stays within 0.6 deg. Table 1 gives the figures of
`make blocks` (benches/blocks/integrator.py, schematic).

Table 1. Excess phase of the end pole at the 6 MHz edge.

| corner | code | excess phase (deg) |
|---|---|---|
| tt | 153 | -0.23 |
| ss_cold | 187 | -0.12 |
| ss_hot | 202 | -0.23 |
| ff_cold | 111 | -0.23 |
| ff_hot | 123 | -0.33 |

The kit's models are quasi-static (no channel delay), so this is the excess phase of the
simulated devices and nodes only.

## 2 Output mirror

Pole 3 drives the mirror, loaded as in the filter; r_out is read at vdd/2 by a small AC source
in series with each load. Table 2 gives the figures of `make blocks`
(benches/blocks/outmir.py, schematic).

Table 2 was made with the former mirror of gain 19/7; section 10 gives the present mirror's
figures, which `make blocks` was not rerun for.

Table 2. Output mirror at codes 16 and 255.

| corner | code | r_out (kOhm) | CM current (% of sinks' DC) | smallest saturation margin (mV) | X_m pole (MHz) | current gain from pole 3 |
|---|---|---|---|---|---|---|
| tt | 16 / 255 | 12655 / 826 | 2.09 / 0.16 | 107.0 / 116.8 | 9.1 / 117.7 | 2.13 / 2.40 |
| ss_cold | 16 / 255 | 13970 / 758 | 0.31 / 0.00 | 105.2 / 86.9 | 7.5 / 111.1 | 2.08 / 2.41 |
| ss_hot | 16 / 255 | 14278 / 809 | 0.66 / 0.13 | 109.7 / 108.4 | 7.3 / 97.5 | 2.10 / 2.39 |
| ff_cold | 16 / 255 | 9990 / 786 | 4.77 / 0.18 | 106.0 / 125.2 | 11.9 / 147.0 | 2.12 / 2.40 |
| ff_hot | 16 / 255 | 9272 / 757 | 6.77 / 1.09 | 77.4 / 150.6 | 11.2 / 125.9 | 1.95 / 2.34 |

At code 16 the X_m pole is 7-12 MHz, against an edge near 0.55 MHz at that code. Near the 6 MHz
codes it is 88-118 MHz, at or above the 70 MHz of the plan.

## 3 Tuning generator

`make blocks` (benches/blocks/tune.py, schematic) reads a fourth S1 stack on vr and vc against
the target 2 I_dac / (I_R R). Above code 64 the stack's g is within 0.3-2.5 % of the target at
every corner, and at code 16 within 6.9 %, where the replicas sit in weak inversion and the
±16 mV chord is no longer small. The block settles from a ramp in 4.4-13.5 us at codes 16 and
255.

At code 0 the loop has no target. From a ramp (bench startup, tt and ff_cold, code 0,
schematic) vc rests at 0.29-0.44 V and vr at 0.44-0.66 V, and pole 2's S1 carries 27-100 nA:
every stack is off, though vc is not at 0 V. The amplifiers stay biased from iref.

## 4 Crossings

The specification's ranges were crossed in six corners of `benches/crossings.toml`: slow
devices at 1.62 V cold and hot with res and cap low, fast devices at 1.62 V and 85 C with res
and cap low and high, fast devices at 1.98 V cold with res and cap high, and slow devices at
1.98 V hot with res and cap high. `make crossings` runs the trim and powerup benches there,
which find the codes afresh at each crossing, and the startup, outdc and loops benches at codes
16 and 255, with poles 1 and 3 as the extracted core and the other blocks as schematics.

Two cases have missed there and been mended. Start-up at ss, 1.62 V, -40 C with res and cap
low, code 255 settled in 25.8 us, because the rail's pass device (pfet_01v8 100/0.15) was near
dropout (sr 18 % below V_T); the pass device was doubled to 200/0.15. At the same crossing the
output mirror stayed off after supply ramps of 20 and 200 us and from its zero-current state
(bench powerup, 40 us, the run's length, in all six cases); its start-up now senses the PMOS
sources' current (doc/failures.md, entry 63). Both cases stay listed in signoff/pending,
because the crossings are not CI rows.

Table 3 gives the worst of each figure over the six crossings, from `make crossings` on commit
a0b8efd, in which every figure met its row.

Table 3. Worst figures over the crossings.

| figure | worst | where | row |
|---|---|---|---|
| edge error at 1.5 / 6 MHz | 1.34 / 0.42 % | ff, 1.62 V, 85 C, low | 5 % |
| ripple at 6 MHz | 0.69 dB | ss, 1.62 V, 85 C, low | 1.0 dB |
| attenuation at 3 x the 1.5 MHz edge | 27.7 dB | ff, 1.62 V, 85 C, low | 25 dB |
| triode margin at the 1.5 / 6 MHz code | 30.9 / 76.3 mV | ff, 1.98 V, -40 C, high | 0 mV |
| gain at 100 kHz, 1.5 MHz setting | -0.67 to +0.15 dB | ff, 1.62 V, 85 C, low / ss, 1.98 V, 85 C, high | +/- 1 dB |
| start-up settling / bias error | 17.1 us / 0.14 % | ss, 1.62 V, 85 C, low / -40 C, low, code 255 | 20 us / 2 % |
| start from 20 and 200 us ramps and from vcn at 0 V | 11.4 us | ff, 1.62 V, 85 C, low | 20 us |
| output saturation margin | 87.7 mV | ss, 1.62 V, -40 C, low, code 16 | 50 mV |
| CM current into the load | 5.0 % | ff, 1.62 V, 85 C, low, code 16 | 10 % |
| tuning / rail loop margin | 60.2 / 54.5 deg | ff, 1.98 V, -40 C, high, code 16 / 255 | 45 deg |

## 5 The mixer at 0 and 2 pF

The trim bench was run at the five corners with the mixer's capacitance at 0 and 2 pF a side
(`make crossings`, last step, poles 1-3 extracted, commit a0b8efd). The edges stay within
1.36 % at 1.5 MHz and 0.49 % at 6 MHz, the ripple at 6 MHz is 0.41-0.67 dB, and the 6 MHz code
moves by 2 codes at most from its code at 1 pF (bench powerup's search, same commit).

## 6 Model against the transistors

The model bench (`signoff sim signoff/neeca.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`,
the bench that CI runs) fits the model from the block runs of `benches/model_rig.inc` at eight
knot codes (8 to 255), finds the 1.5 and 6 MHz codes on the transistor filter as trim does, and
runs the model filter at the same codes. Table 6 gives its figures (model against extracted
core). The largest residual of any fitted law over the knots was 4.9 % (the mirror's output
conductance, ff_cold), against values of 0.1-0.3 % of g. Table 6 was made on the former
circuit (mirror 19/7, pole 2 schematic). `make model` was run again on the present circuit
(commit 3c51c46), with poles 1, 2 and 3 extracted, and wrote the libraries in model/; its edges
lay 0.08-0.58 % from the transistors' (ff_cold the worst), and the table was not redone.

Table 6. Ripple-band edge, transistors and model, at the transistors' codes.

| corner | 1.5 MHz code | edge (MHz) | model (MHz) | error | 6 MHz code | edge (MHz) | model (MHz) | error |
|---|---|---|---|---|---|---|---|---|
| tt      | 38 | 1.4950 | 1.5017 | +0.45 % | 153 | 5.9857 | 5.9812 | -0.08 % |
| ss_cold | 48 | 1.5176 | 1.5227 | +0.34 % | 187 | 5.9838 | 5.9844 | +0.01 % |
| ss_hot  | 50 | 1.4948 | 1.5003 | +0.37 % | 202 | 5.9874 | 5.9828 | -0.08 % |
| ff_cold | 28 | 1.5180 | 1.5247 | +0.44 % | 111 | 5.9745 | 5.9727 | -0.03 % |
| ff_hot  | 32 | 1.4848 | 1.4810 | -0.26 % | 123 | 6.0062 | 6.0203 | +0.24 % |

The same bench sweeps the model over all 256 codes. The largest step of the edge from one
code to the next over 1.5-6 MHz is 2.83 % (tt), 2.31 % (ss_cold), 2.16 % (ss_hot), 3.74 %
(ff_cold) and 3.57 % (ff_hot), each at the band's low end. With the planted fault
tune_resistor_slip (the reference resistor's second half at l 28.4 for 48.4) the same bench
gave 3.36 % (tt), 2.94 % (ss_cold), 2.78 % (ss_hot), 4.68 % (ff_cold) and 4.39 % (ff_hot),
so the tune_step row's 4.2 % fails at the fast corners, while the model still followed the
transistors (model_cutoff 0.63 % at worst), because the fit takes the faulty tuning generator
too (run in a patched copy, `signoff sim signoff/neeca.toml model` at the five corners).

## 7 All 256 codes (make sweep)

`make sweep` runs `benches/sweep.py` at the five corners through `benches/records.toml`: the
model is fitted as in section 6, swept over codes 1-255, and the transistor filter is run at
codes 16, 48, 96, 160, 224 and 255 beside it. `tools/sweep_report.py` writes
`doc/code_sweep.csv` (every sixteenth code) and `doc/code_edge.png`. It ran once, with every
corner's bench completing, before the DC sweeps of the fit moved into their own smaller deck
with 9 points instead of 11. That change touches only the cubic terms, which no .ac figure
uses, and the model bench gave the same edges to every printed digit before and after it. Table 7 gives the transistor check (model against extracted core).

Table 7. Model edge against the transistor filter at six codes.

| corner | code 16 | code 48 | code 96 | code 160 | code 224 | code 255 |
|---|---|---|---|---|---|---|
| tt      | +0.39 % | +0.36 % | -0.06 % | -0.07 % | -0.08 % | -0.10 % |
| ss_cold | +0.45 % | +0.34 % | +0.21 % | -0.02 % | -0.04 % | -0.06 % |
| ss_hot  | +0.55 % | +0.39 % | -0.02 % | -0.06 % | -0.05 % | -0.09 % |
| ff_cold | +0.42 % | +0.30 % | -0.07 % | -0.07 % | -0.08 % | -0.07 % |
| ff_hot  | -1.93 % | +0.10 % | +0.15 % | -0.06 % | -0.07 % | -0.07 % |

The worst point, ff_hot at code 16 (0.66 MHz, below the tuning range), lies between the knots
at codes 8 and 16, where the triode devices near saturation at 1.98 V and 85 C bend g against
vc. The model's own 1.5 and 6 MHz codes equal the transistors' at every corner but ss_cold,
where the model takes code 47 for 1.5 MHz and the transistors 48. The edge spans 0.028-0.056
MHz at code 1 and 7.5-13.3 MHz at code 255, so 1.5 and 6 MHz are inside the range at every
corner. The model's ripple is 0.45-0.75 dB over codes 48-255 and 0.33-0.75 dB over codes
24-255. Below that it reads 0.26-1.16 dB and jumps from code to code. The sweep's 50 points a
decade are coarse against the ripple's minima there, and the low codes were not looked into
further, because they lie below the tuning range.

![edge against code](code_edge.png)

## 8 Two-tone IM3 (make im3)

`make im3` runs `benches/im3.py` at the five corners and `benches/im3.py --transistor` at tt,
through `benches/records.toml`, then `tools/plot_im3.py`. At each corner the transistor
filter gives the 6 MHz code and I_B (pole 2's S1, the HD3 row's probe), the model is fitted
afresh, and two tones at 1.0 and 1.2 MHz, each of peak I_B/8 (half the HD3 row's amplitude),
drive the model filter from the mixer's Norton source. IM3 is the larger product at 0.8 or
1.4 MHz against the smaller tone, from a coherent FFT over 20 us (four periods of 200 kHz)
after 8 us of settling. It ran once, with every bench completing. Table 8 gives the figures.

Table 8. Two-tone IM3 at the 6 MHz setting.

| corner | code | I_B (uA) | tone peak (uA) | IM3, model (dBc) | IM3, transistors (dBc) |
|---|---|---|---|---|---|
| tt      | 153 | 22.2 | 2.78 | -87.0 | -87.1 (extracted core) |
| ss_cold | 187 | 23.0 | 2.87 | -81.3 | not run |
| ss_hot  | 202 | 29.6 | 3.70 | -84.0 | not run |
| ff_cold | 111 | 15.4 | 1.93 | -90.5 | not run |
| ff_hot  | 123 | 20.8 | 2.60 | -92.0 | not run |

The model takes its cubic terms from DC sweeps of the end pole's and the mirror's input current
over +-40 mV of X, so its IM3 rests on the difference of the input diode's and the outputs'
curvature. At tt it lies within 0.1 dB of the transistor filter, and the figure below shows
the two spectra. The other corners' model figures have no transistor run beside them.

![two-tone spectra at tt](im3_tt.png)

## 9 Power-down

`signoff sim signoff/neeca.toml pdown --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` runs
`benches/pdown.sp`: the filter ramped from zero at code 0, with the supply current through
vdd averaged over the last 5 us of 30 us (extracted core). No row holds the figure, so
`signoff run` does not run the bench. The supply current is 74.1 uA at tt, 69.6 uA (ss_cold)
to 77.1 uA (ff_cold) over the corners, the tails of the CMFB, tuning and rail amplifiers,
which iref keeps biased. Section 6 of the datasheet tabulates it with vc and vr.

## 10 Passband gain stage by stage

`benches/gainstage.py` splits the passband gain by magnitude into four stages. It was run as

```
signoff sim benches/records.toml gainstage --corner tt,ss_cold,ff_hot -j 3
```

and at all five corners for Table 10c. At each corner the bench finds the 1.5 and 6 MHz codes
as trim does, then reads single-frequency .ac points at 100 kHz at the 1.5 MHz code and at
1 MHz and 100 kHz at the 6 MHz code. Its own copy of the top, never the cell, puts 0 V sources
between the mixer and X1, between pole 3's o2 ports and X_m, and between X_m and the mirror's
inputs. A second set of points holds X_m with 1 F to ground, which gives o2's short-circuit
current. The stages are:

- mixer: the current into X1 against the Norton current (the 100 kOhm and 1 pF take the rest);
- ladder: o2's short-circuit current against the current into X1, from the held points;
- split: the current into the mirror against o2's short-circuit current;
- mirror: i_out against the current into the mirror.

The product of the four equals the total i_out / i_in within 3e-6 dB at every point, so the
held X_m does not load the ladder (the bench fails above 0.01 dB). Poles 1 and 3 are the
extracted core (capacitance only); pole 2, the mirror and the bias blocks are schematics, as
`benches/records.toml` lists them. Each entry is the ratio's magnitude in dB and its phase in
deg; the phases near 180 deg of the ladder and the mirror are inversions that cancel.

Table 10a gives the stages with the mirror at its former ratio of 19/7, run from the committed
cell through a configuration under build/ that differs from `benches/records.toml` only in the
mirror's schematic, in the same tree as Table 10c.

Table 10a. Stages before the change of the mirror (dB / deg).

| corner | point | code | mixer | ladder | split | mirror | total |
|---|---|---|---|---|---|---|---|
| tt | 100 kHz, 1.5 MHz setting | 39 | -0.558 / +0.1 | -6.797 / +172.2 | -0.170 / -0.1 | +7.473 / +179.5 | -0.053 / -8.2 |
| tt | 1 MHz, 6 MHz setting | 154 | -0.149 / -0.1 | -6.597 / +159.9 | -0.137 / -0.1 | +7.904 / +178.4 | +1.021 / -22.0 |
| tt | 100 kHz, 6 MHz setting | 154 | -0.151 / -0.0 | -6.484 / +178.0 | -0.137 / -0.0 | +7.905 / +179.8 | +1.134 / -2.2 |
| ss_cold | 100 kHz, 1.5 MHz setting | 49 | -0.510 / +0.1 | -6.762 / +172.2 | -0.172 / -0.1 | +7.569 / +179.6 | +0.124 / -8.2 |
| ss_cold | 1 MHz, 6 MHz setting | 189 | -0.139 / -0.1 | -6.522 / +159.7 | -0.137 / -0.1 | +8.004 / +178.4 | +1.206 / -22.1 |
| ss_cold | 100 kHz, 6 MHz setting | 189 | -0.140 / -0.0 | -6.397 / +177.9 | -0.136 / -0.0 | +8.005 / +179.8 | +1.331 / -2.2 |
| ff_hot | 100 kHz, 1.5 MHz setting | 32 | -0.582 / +0.1 | -7.226 / +172.7 | -0.254 / -0.1 | +7.220 / +179.5 | -0.842 / -7.8 |
| ff_hot | 1 MHz, 6 MHz setting | 123 | -0.161 / -0.2 | -6.825 / +160.2 | -0.173 / -0.2 | +7.706 / +178.3 | +0.546 / -21.9 |
| ff_hot | 100 kHz, 6 MHz setting | 123 | -0.162 / -0.0 | -6.724 / +178.0 | -0.173 / -0.0 | +7.707 / +179.8 | +0.648 / -2.2 |

Table 10b gives the rise of each stage from the 1.5 MHz to the 6 MHz setting, both at 100 kHz,
so that the filter's own response at 1 MHz is left out.

Table 10b. Rise from the 1.5 MHz to the 6 MHz setting at 100 kHz (dB).

| corner | mirror | mixer | ladder | split | mirror stage | total |
|---|---|---|---|---|---|---|
| tt | 19/7 | +0.407 | +0.314 | +0.034 | +0.432 | +1.187 |
| ss_cold | 19/7 | +0.370 | +0.365 | +0.035 | +0.436 | +1.207 |
| ff_hot | 19/7 | +0.420 | +0.503 | +0.081 | +0.487 | +1.490 |
| tt | 66/28, 70/28 | +0.407 | +0.313 | +0.037 | +0.006 | +0.763 |
| ss_cold | 66/28, 70/28 | +0.370 | +0.363 | +0.045 | -0.071 | +0.708 |
| ss_hot | 66/28, 70/28 | +0.374 | +0.272 | +0.034 | +0.000 | +0.681 |
| ff_cold | 66/28, 70/28 | +0.443 | +0.349 | +0.040 | +0.007 | +0.839 |
| ff_hot | 66/28, 70/28 | +0.420 | +0.480 | +0.067 | +0.106 | +1.072 |

The mixer's 100 kOhm against the input's conductance explains 0.37-0.42 dB of the rise. Of the
rest, the mirror's own gain carried 0.43-0.49 dB, the ladder 0.31-0.50 dB and the split
0.03-0.08 dB. The mirror's rise came from its NMOS sinks. The input NMOS was a plain diode at
its own Vgs, while the cascodes held the sinks near their saturation voltage, and the short
sinks carried less than the ratio. Operating-point probes on the block bench's deck at tt (run
by hand, schematic) gave the input NMOS at Vds 0.46 V and the sinks at 0.17 V at code 38, with
the sinks' current 0.909 of 19/7 of the diode's, and 0.54 V, 0.24 V and 0.951 at code 153: a
rise of 0.39 dB from the sinks alone. The input PMOS's gds, which is not mirrored either, fell
only from 4.3 to 3.4 % of its gm over the same codes. The ladder's rise is the poles' output
conductance and pole 2's residual against g, and the split's is pole 3's o2 output conductance
against the mirror's input; neither belongs to the mirror.

The mirror was changed as follows (cells/neeca_outmir.sp):

- Both NMOS diodes (the input and the fold's) are low-voltage cascoded on vcn at the sinks'
  cascode density, so they stand at the sinks' Vds and the sinks copy them exactly. The NMOS
  path reads 2.356-2.365 against 66/28 = 2.357 at both codes of every corner.
- The fold takes the PMOS half 1:1 (7 PMOS units into 28 NMOS units) and applies the ratio in
  the NMOS mirror. This halves the PMOS gate area on X_m, and with the lower ratio the
  block bench's deck draws 0.19 mW less at tt at the 6 MHz code.
- The PMOS's gds is still not copied, so the PMOS path runs 5-10 % below the NMOS path, and
  its share of the signal (50-70 %) rises with the code. The fold sinks take 70 units against the
  sinks' 66, which makes up 6 % of it. The PMOS is L 0.85 (was 0.7) and the NMOS unit twice as
  wide, which lowers X_m and gives pole 3's o2 PMOS more Vds.
- The ratio is counted in quarter units (NMOS 1.92/0.45 on a triode device of 0.6/1.8), 0.13
  dB a step at this ratio against 0.45 dB for 1/7, and was set from the runs of Table 10c.

Table 10c gives the stages after the change at the five corners (same command, five corners).

Table 10c. Stages with the mirror at 66/28 and 70/28 (dB / deg).

| corner | point | code | mixer | ladder | split | mirror | total |
|---|---|---|---|---|---|---|---|
| tt | 100 kHz, 1.5 MHz setting | 39 | -0.558 / +0.1 | -6.774 / +172.2 | -0.185 / -0.1 | +7.434 / +179.5 | -0.083 / -8.2 |
| tt | 1 MHz, 6 MHz setting | 154 | -0.149 / -0.1 | -6.575 / +159.9 | -0.148 / -0.2 | +7.439 / +178.3 | +0.567 / -22.1 |
| tt | 100 kHz, 6 MHz setting | 154 | -0.151 / -0.0 | -6.462 / +178.0 | -0.148 / -0.0 | +7.440 / +179.8 | +0.680 / -2.2 |
| ss_cold | 100 kHz, 1.5 MHz setting | 49 | -0.510 / +0.1 | -6.743 / +172.2 | -0.210 / -0.1 | +7.414 / +179.5 | -0.048 / -8.3 |
| ss_cold | 1 MHz, 6 MHz setting | 189 | -0.139 / -0.1 | -6.505 / +159.7 | -0.165 / -0.2 | +7.342 / +178.1 | +0.533 / -22.5 |
| ss_cold | 100 kHz, 6 MHz setting | 189 | -0.140 / -0.0 | -6.380 / +177.9 | -0.164 / -0.0 | +7.344 / +179.8 | +0.659 / -2.3 |
| ss_hot | 100 kHz, 1.5 MHz setting | 52 | -0.512 / +0.1 | -6.646 / +172.1 | -0.179 / -0.1 | +7.412 / +179.5 | +0.076 / -8.3 |
| ss_hot | 1 MHz, 6 MHz setting | 204 | -0.136 / -0.1 | -6.494 / +159.7 | -0.145 / -0.2 | +7.412 / +178.3 | +0.636 / -22.3 |
| ss_hot | 100 kHz, 6 MHz setting | 204 | -0.137 / -0.0 | -6.374 / +177.9 | -0.145 / -0.0 | +7.413 / +179.8 | +0.757 / -2.3 |
| ff_cold | 100 kHz, 1.5 MHz setting | 28 | -0.608 / +0.1 | -6.921 / +172.3 | -0.193 / -0.1 | +7.452 / +179.5 | -0.270 / -8.2 |
| ff_cold | 1 MHz, 6 MHz setting | 112 | -0.164 / -0.2 | -6.676 / +160.2 | -0.153 / -0.2 | +7.458 / +178.2 | +0.465 / -21.9 |
| ff_cold | 100 kHz, 6 MHz setting | 112 | -0.165 / -0.0 | -6.572 / +178.0 | -0.153 / -0.0 | +7.458 / +179.8 | +0.569 / -2.2 |
| ff_hot | 100 kHz, 1.5 MHz setting | 32 | -0.582 / +0.1 | -7.165 / +172.7 | -0.233 / -0.1 | +7.291 / +179.5 | -0.689 / -7.8 |
| ff_hot | 1 MHz, 6 MHz setting | 123 | -0.161 / -0.2 | -6.787 / +160.2 | -0.167 / -0.2 | +7.396 / +178.3 | +0.281 / -21.9 |
| ff_hot | 100 kHz, 6 MHz setting | 123 | -0.162 / -0.0 | -6.685 / +178.0 | -0.167 / -0.0 | +7.397 / +179.8 | +0.383 / -2.2 |

The mirror's own rise between the settings is now -0.07 to +0.11 dB, against 0.43-0.49 dB
before. What is left is the PMOS path. At ss_cold its share rises from 0.57 to 0.70 while
the path runs 7 % low at the 6 MHz code, and at ff_hot, 1.5 MHz code, the PMOS diode stands at
only 0.22 V, where its gds is 4.8 % of gm against 3.3 % at the 6 MHz code. A PMOS cascode
would remove it but needs more than that Vsg. The ladder moves by up to 0.06 dB with the
mirror, through the DC level of X_m on pole 3's o2 drains.

The gain by magnitude at the two judged points is listed in Table 10d. Over both settings and
the five corners it spans -0.69 to +0.64 dB, a spread of 1.33 dB centred at -0.03 dB. The
ratio was centred on these runs; the code dependence left is the mixer's and the ladder's, so
a change of the ladder's losses moves the centre with it.

Table 10d. Passband gain by magnitude, mirror at 66/28 and 70/28 (dB).

| corner | 100 kHz, 1.5 MHz setting | 1 MHz, 6 MHz setting |
|---|---|---|
| tt | -0.083 | +0.567 |
| ss_cold | -0.048 | +0.533 |
| ss_hot | +0.076 | +0.636 |
| ff_cold | -0.270 | +0.465 |
| ff_hot | -0.689 | +0.281 |

Pole 2 was then drawn, and `signoff/neeca.toml` and `benches/records.toml` simulate all three
poles extracted. Pole 2's NMOS were first drawn as 14 fingers of 2.145 um, which carry less
than the end poles' 7.5 um fingers at one Vgs (design review M1), and are now the end poles'
four fingers. With that pole 2 the whole range rose by about 0.13 dB, so the ratio was taken
one quarter unit down, to 65/28 and 69/28, with the PMOS sources at 67 units a side so that
they still return both sinks' DC. Table 10e gives the stages of this final state, from the
same bench at the five corners (`make gains`; poles 1, 2 and 3 extracted, the mirror and the
bias blocks schematic). Over both settings and the five corners the gain by magnitude spans
-0.66 to +0.62 dB, a spread of 1.28 dB centred at -0.02 dB.

Table 10e. Stages with the mirror at 65/28 and 69/28, poles 1-3 extracted (dB / deg).

| corner | point | code | mixer | ladder | split | mirror | total |
|---|---|---|---|---|---|---|---|
| tt | 100 kHz, 1.5 MHz setting | 39 | -0.575 / +0.1 | -6.497 / +172.1 | -0.185 / -0.1 | +7.306 / +179.5 | +0.049 / -8.4 |
| tt | 1 MHz, 6 MHz setting | 157 | -0.149 / -0.1 | -6.441 / +159.9 | -0.148 / -0.2 | +7.313 / +178.3 | +0.575 / -22.1 |
| tt | 100 kHz, 6 MHz setting | 157 | -0.150 / -0.0 | -6.327 / +178.0 | -0.147 / -0.0 | +7.314 / +179.8 | +0.690 / -2.2 |
| ss_cold | 100 kHz, 1.5 MHz setting | 48 | -0.542 / +0.1 | -6.390 / +171.9 | -0.210 / -0.1 | +7.285 / +179.5 | +0.143 / -8.6 |
| ss_cold | 1 MHz, 6 MHz setting | 193 | -0.138 / -0.1 | -6.365 / +159.7 | -0.164 / -0.2 | +7.205 / +178.1 | +0.538 / -22.4 |
| ss_cold | 100 kHz, 6 MHz setting | 193 | -0.140 / -0.0 | -6.239 / +177.9 | -0.164 / -0.0 | +7.207 / +179.8 | +0.664 / -2.3 |
| ss_hot | 100 kHz, 1.5 MHz setting | 51 | -0.535 / +0.1 | -6.410 / +171.9 | -0.180 / -0.1 | +7.283 / +179.5 | +0.158 / -8.5 |
| ss_hot | 1 MHz, 6 MHz setting | 207 | -0.136 / -0.1 | -6.386 / +159.7 | -0.145 / -0.2 | +7.286 / +178.3 | +0.618 / -22.3 |
| ss_hot | 100 kHz, 6 MHz setting | 207 | -0.137 / -0.0 | -6.266 / +177.9 | -0.145 / -0.0 | +7.287 / +179.8 | +0.739 / -2.3 |
| ff_cold | 100 kHz, 1.5 MHz setting | 28 | -0.630 / +0.1 | -6.601 / +172.2 | -0.193 / -0.1 | +7.323 / +179.5 | -0.101 / -8.3 |
| ff_cold | 1 MHz, 6 MHz setting | 114 | -0.164 / -0.2 | -6.509 / +160.1 | -0.153 / -0.2 | +7.331 / +178.3 | +0.504 / -21.9 |
| ff_cold | 100 kHz, 6 MHz setting | 114 | -0.165 / -0.0 | -6.402 / +178.0 | -0.152 / -0.0 | +7.332 / +179.8 | +0.612 / -2.2 |
| ff_hot | 100 kHz, 1.5 MHz setting | 32 | -0.591 / +0.1 | -6.998 / +172.6 | -0.233 / -0.1 | +7.163 / +179.5 | -0.660 / -7.9 |
| ff_hot | 1 MHz, 6 MHz setting | 125 | -0.161 / -0.2 | -6.670 / +160.2 | -0.167 / -0.2 | +7.269 / +178.3 | +0.271 / -21.8 |
| ff_hot | 100 kHz, 6 MHz setting | 125 | -0.162 / -0.0 | -6.568 / +178.0 | -0.166 / -0.0 | +7.270 / +179.8 | +0.374 / -2.2 |

The rows that judge these two points in CI (passband_gain from the tone's transient, and
gain_100k_1m5 from trim's .ac) are in the README and the datasheet.

The mirror kept its other figures at 66/28 and 70/28, as Table 10f shows; at 65/28 and 69/28
outdc gave the same worst figures at ff_hot and ss_cold (71.0 mV and 8.43 % at ff_hot code 16,
87.5 mV at ss_cold). Saturation margin and CM current come
from `signoff sim signoff/neeca.toml outdc --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 3`
(codes 16 and 255, the worse of the two, poles 1-3 extracted). The X_m pole comes from the
block bench's deck at each corner's 6 MHz code (pole 3 schematic), where the former mirror
read 69.4 MHz at ff_hot and 74.0-85.2 MHz elsewhere. Power and HD3 come from bench tone (tt: 1.85 mW,
-81.1 dBc; ss_cold: -72.9 dBc), and r_out from `make blocks` (693 kOhm or more).

Table 10f. Output mirror at 66/28 and 70/28.

| corner | saturation margin (mV) | CM current (%) | X_m pole at the 6 MHz code (MHz) |
|---|---|---|---|
| tt | 97.2 | 1.87 | 86.1 |
| ss_cold | 87.5 | 0.29 | 81.4 |
| ss_hot | 102.8 | 0.74 | 86.2 |
| ff_cold | 90.2 | 5.16 | 84.5 |
| ff_hot | 71.1 | 8.41 | 83.1 |

## 11 DC into the output mirror under mismatch

Pole 3's O2 keeps both triode devices on vc while S1's trim devices follow cmi, so under
mismatch it delivers DC into the mirror's inputs. `benches/mirrorin.sp` reads it after a ramp
from zero (30 us) as the input PMOS diode's current less the NMOS diode's, over 50 samples at
each slow corner at its 6 MHz code without mismatch. It was run on commit 3c51c46 as

```
signoff sim benches/records.toml mirrorin -j 3 --out build/records-mirrorin
```

with poles 1-3 extracted and the mirror as its schematic. Table 11 gives the results. Both
stretch rows of that configuration (at most 15 uA, the DC of the CI rows mirror_dc_edge_6m,
mirror_dc_ripple_6m and mirror_dc_gain) were met.

Table 11. DC out of the mirror inputs, 50 mismatch samples a corner.

| corner | code | out of X_m+ (uA) | out of X_m- (uA) | largest, sigma (uA) | cmi - vc of pole 3 (mV) |
|---|---|---|---|---|---|
| ss_cold | 193 | -7.80 to +9.58 | -6.64 to +9.51 | 9.58, 3.77 | -83.6 to +110.4 |
| ss_hot | 207 | -7.58 to +9.84 | -6.65 to +9.88 | 9.88, 3.77 | -160.3 to +221.8 |

The sigma is that of the current out of X_m+. The same 50 ss_cold samples read -7.33 to
+9.27 uA out of X_m+ with the mirror before its bias branches took the mean of both diodes,
from a diagnostic .op deck under build/ (not committed) with 0 V sources between pole 3 and
the mirror.
