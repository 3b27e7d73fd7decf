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
1.98 V hot with res and cap high. `make crossings` runs the trim bench there, and the startup,
outdc and loops benches at codes 16 and 255, with the extracted core.

Every block worked at every crossing, and every figure met its row but one. Start-up at
ss, 1.62 V, -40 C with res and cap low, code 255 settled in 25.8 us, because the rail's pass
device (pfet_01v8 100/0.15) was near dropout (sr 18 % below V_T). The pass device was doubled
to 200/0.15, and the case then settles in 14.5 us. It stays listed in signoff/pending, because
it is not a CI row.

Table 3 gives the worst of each figure over the six crossings, run again after the mend
(schematic but for the extracted core).

Table 3. Worst figures over the crossings.

| figure | worst | where | row |
|---|---|---|---|
| edge error at 1.5 / 6 MHz | 1.39 / 0.30 % | ff, 1.62 V, 85 C, low / ss, 1.62 V, 85 C, low | 5 % |
| ripple at 6 MHz | 0.68 dB | ss, 1.98 V, 85 C, high | 1.0 dB |
| attenuation at 3 x the 1.5 MHz edge | 27.2 dB | ff, 1.62 V, 85 C, low | 25 dB |
| triode margin at the 1.5 / 6 MHz code | 32.8 / 77.1 mV | ff, 1.98 V, -40 C, high | 0 mV |
| gain at 100 kHz, 1.5 MHz setting | -0.83 to +0.34 dB | ff, 1.62 V, 85 C, low / ss, 1.98 V, 85 C, high | +/- 1 dB |
| start-up settling / bias error | 18.4 us / 0.14 % | ss, 1.62 V, 85 C, low / -40 C, low, code 255 | 20 us / 2 % |
| output saturation margin | 67.0 mV | ff, 1.62 V, 85 C, high, code 16 | 50 mV |
| CM current into the load | 5.2 % | ff, 1.62 V, 85 C, low, code 16 | 10 % |
| tuning / rail loop margin | 57.2 / 55.9 deg | ff, 1.98 V, -40 C, high, code 16 / 255 | 45 deg |

## 5 The mixer at 0 and 2 pF

The trim bench was run at the five corners with the mixer's capacitance at 0 and 2 pF a side
(`make crossings`, last step, extracted core). The edges stay within 1.84 % at 1.5 MHz and
0.44 % at 6 MHz, the ripple at 6 MHz is 0.44-0.71 dB, and the 6 MHz code moves by 3 codes at
most.

## 6 Model against the transistors

The model bench (`signoff sim signoff/neeca.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`,
the bench that CI runs) fits the model from the block runs of `benches/model_rig.inc` at eight
knot codes (8 to 255), finds the 1.5 and 6 MHz codes on the transistor filter as trim does, and
runs the model filter at the same codes. Table 6 gives its figures (model against extracted
core). The largest residual of any fitted law over the knots was 4.9 % (the mirror's output
conductance, ff_cold), against values of 0.1-0.3 % of g.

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
