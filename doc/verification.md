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
