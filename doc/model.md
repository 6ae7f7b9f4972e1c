# Verilog-A model

The model in model/bianco_sine.va is the oscillator core written as its equations, in continuous time, for OpenVAF. `make model` compiles it into build/model/bianco_sine.osdi, which ngspice loads through `spice.osdi` of signoff/bianco_sine.toml. It uses no cross, timer, transition, idtmod or absdelay, because OpenVAF compiles them wrongly.

## Equations

The passive network is the one of the architecture. R1 is the Thevenin pair R1a from vref to z and R1b from z to vss, C1 runs from z to n, C2 from n to vss, and R2 from n to out. vmid is R1b/(R1a + R1b) times vref.

R2 follows the trim code bit by bit:

    R2 = s(T) (R2fixed + sum of bit_i R2seg_i) + (6 - sum of bit_i) Ron

where a 1 opens switch i and puts segment i in series, and s(T) = (1 + TC1 dT + TC2 dT^2) scales every rppd resistance from the temperature of the block runs, with TC1 = 170 ppm/K and TC2 = 0.4 ppm/K^2 about 27 C. The switch resistance Ron is taken at the corner and not scaled.

The transconductor drives z with gm(ctl) vlim tanh(vd/vlim), where vd is out - n after one pole whose phase at 100 kHz equals the measured phase of gm. gm, its phase and the output conductance at z are cubics in ctl - 1.5 V, fitted to the block runs at nine levels from 0.5 to 2.5 V. The buffer drives out from vmid + bgain (z - vmid) through one pole with the measured phase of the buffer at 100 kHz, and through its output resistance. Capacitors to vss at z, n and out carry the parasitics, and the coupling between z and n adds to C1.

The amplitude loop is continuous too. A weak-inversion follower charges the hold capacitor pk as ibleed (exp((out - pk)/(n Ut)) - 1), against its bleed current, and the replica sits at vref - n Ut ln 8. The integrator moves ctl at -(pk - rep)/taui, and a zero adds -(tauz/taui)(pk - rep), clamped to the control range of 0.5 to 2.5 V. These values (12.5 pF, 25 nA, taui of 1.26 ms, tauz of 0.2 ms) are the architecture's and are not measured, so the model's start-up is only indicative. Its frequency does not depend on them.

## Parameters from the block runs

The model bench (`model` in signoff/bianco_sine.toml, measure/model.py) runs these decks of benches/model/ at each corner, through signoff's header and cells, and fills the model's parameters from their figures.

| Deck | View | Figures | Model parameters |
|---|---|---|---|
| passives.sp | kit devices | one rppd unit of R1 (1 um by 190 um), one 5 pF cap_cmim unit | R1a (2 units), R1b (9 units), C1 and C2 (4 units each) |
| trim_bank.sp | schematic of the trim bank | resistance at code 0 and with each bit alone, one closed switch | R2fixed, R2seg0 to R2seg5, Ron |
| transconductor.sp | schematic of the transconductor | gm and its phase at 100 kHz, output conductance and capacitance at z, input capacitance on n and out, all at nine levels of ctl; the current at +-0.3 V of input | gm, phase and gout cubics, vlim, the transconductor's part of cz, cn and cout |
| buffer.sp | schematic of the buffer | closed-loop bandwidth, input capacitance at z, output resistance, with the real trim bank at code 22 on out | the buffer's part of cz, rout |
| core.sp | extracted core | (out - vmid)/(z - vmid) at 100 kHz, z probed inside the core | bgain, bphase |

The wiring capacitance at z, n and out is read from the extracted core in signoff's netlist. Every capacitor at such a net counts to vss, except the one between z and n, which adds to C1. The schematic blocks carry their own wire-load estimates as well (10 fF at z in the transconductor), which then count twice, about 0.05% of the frequency.

The buffer's phase comes from the drawn core, because its extraction adds lag that the schematic buffer does not have (-0.85 deg against -0.78 deg at tt). The transconductor's output current cannot be taken from the extracted core, whose z is a probe only, so gm and its phase come from the schematic.

## Model bench

At each corner the bench runs the transistor oscillator (benches/osc.sp at code 22, stopped at 0.5 ms) beside the block decks, then one ngspice process of benches/model/oscillator.sp for every model run. In a 0.8 ms run of the same deck at tt the frequency had settled to within 0.05% by 0.3 ms, so the last 20 cycles before 0.5 ms are measured. The model runs are:

- the whole model at code 22 for 3 ms, long enough for the amplitude loop to settle;
- the passives alone, with every lag and parasitic switched off, and then each term of the frequency shift alone on top of the passives;
- all 64 codes at -40, 27 and 125 C, 0.6 ms each, with the parameters of the corner and only the rppd temperature coefficients moving.

Each model run starts with out and z at their positive peak and ctl 15% above the condition of oscillation, and leaves out the first 0.2 ms. The bench prints freq_error_pct, the model's frequency against the transistors' in percent of the latter, and trim_step_pct, the largest frequency step between neighbouring codes in percent over the three temperatures. It exits non-zero when any run fails or any figure is missing.

Run it at one corner while you work on the model:

    make model
    signoff sim signoff/bianco_sine.toml model --corner tt --samples 0 --out build/model_tt

## Results

The figures below come from `signoff sim signoff/bianco_sine.toml model --corner tt`, `--corner slow` and `--corner fast`, each with `--samples 0`, on revision ad8ea1f. The transistor oscillator is the schematic blocks with the merged extraction of the core, and the model takes its parameters from the block runs of the same corner.

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| Transistor oscillator at code 22 | | 91.71 kHz | 77.15 kHz | 108.76 kHz |
| Model at code 22 | | 92.97 kHz | 78.12 kHz | 111.10 kHz |
| freq_error_pct (row model_agreement) | at most 2% | 1.37% | 1.25% | 2.15%, missed |
| trim_step_pct (row model_trim_step) | 0 to 2% | 1.68% | 1.67% | 1.67% |
| Model at code 0, 27 C | | 123.49 kHz | 102.70 kHz | 150.42 kHz |
| Model at code 63, 27 C | | 68.98 kHz | 57.47 kHz | 84.09 kHz |
| Model amplitude at code 22 | | 402.9 mV | 405.8 mV | 397.4 mV |
| Model gm control at code 22 | | 1.191 V | 1.225 V | 1.135 V |

The main parameters at the same runs, with gm and its phase taken at the model's settled gm control:

| Parameter | tt | slow | fast |
|---|---|---|---|
| R1 | 79.99 kOhm | 87.14 kOhm | 73.47 kOhm |
| C1, C2 | 20.01 pF | 22.01 pF | 18.02 pF |
| Switch resistance | 58.5 Ohm | 84.5 Ohm | 55.1 Ohm |
| gm | 27.0 uS | 24.3 uS | 30.0 uS |
| gm phase at 100 kHz | -0.85 deg | -0.71 deg | -1.15 deg |
| Output resistance at z | 19.9 MOhm | 18.6 MOhm | 20.6 MOhm |
| Buffer gain at 100 kHz (drawn core) | 1.0009 | 1.0039 | 0.9986 |
| Buffer phase at 100 kHz (drawn core) | -0.85 deg | -1.04 deg | -0.70 deg |
| Buffer bandwidth (schematic) | 18.6 MHz | 7.5 MHz | 15.8 MHz |
| Capacitance at z, n and out | 328, 353 and 256 fF | 329, 353 and 256 fF | 328, 354 and 257 fF |
| z to n coupling | 35.9 fF | 35.9 fF | 35.9 fF |
| vlim | 0.34 V | 0.37 V | 0.30 V |

The model runs high at every corner, by 1.2 to 2.1%, and misses the 2% row at fast. The part of the shift that it does not explain grows with the gm phase, which is largest at fast, so the likeliest missing term is lag that extraction adds inside the transconductor. Its gm and phase come from the schematic, because its output current cannot be measured on the extracted core as signoff supplies it.

## Frequency shift at code 22

The shift terms below explain the frequency of the drawn design against its passives. Each is the model's frequency with that term alone added to the passives, against the passives alone, so the terms add up to the total only approximately. The figures come from the model, with parameters from the block runs on the extracted core and the schematic blocks named above.

| Term | tt | slow | fast |
|---|---|---|---|
| Passives alone | 99.75 kHz | 83.34 kHz | 120.51 kHz |
| Buffer lag (shift_buffer_lag_pct) | -3.49% | -3.56% | -3.48% |
| gm phase (shift_gm_phase_pct) | -1.44% | -1.01% | -2.32% |
| Capacitance at z (shift_cz_pct) | -1.58% | -1.45% | -1.74% |
| Output resistance at z (shift_rz_pct) | +0.21% | +0.24% | +0.19% |
| Capacitance at n and out, z to n coupling (shift_cn_pct) | -0.98% | -0.88% | -1.09% |
| Buffer gain (shift_buffer_gain_pct) | -0.00% | -0.01% | +0.01% |
| Whole model (shift_total_pct) | -6.80% | -6.27% | -7.81% |
| Transistor oscillator against the passives | -8.06% | -7.43% | -9.75% |
| Left unexplained (transistors against the model) | -1.35% | -1.24% | -2.11% |

The architecture asks the total shift to stay under 6% at the slow corner. The model puts it at 6.27% there and the transistors at 7.43%, and the slow corner still trims, at code 2.

The buffer's lag is the largest term. At 100 kHz the buffer lags by 0.85 deg at tt, far more than a single pole at its 18.6 MHz bandwidth would give (0.31 deg), so the architecture's -2.5 f0/fb underestimates it. The gm phase term follows the architecture's -1.75% per degree at the ctl where the loop settles.

## What the model leaves out

- The trim bank's switch and tap capacitances inside R2, and the distributed capacitance of the rppd strings of R1 and R2.
- The transconductor's response to the common-mode swing of its inputs, since gm is measured with a differential drive.
- The coupling of z to the transconductor's inner nodes (21.5 fF to ctl_n in the extraction), which counts as capacitance to vss.
- Any dependence of the block figures on temperature and supply inside one corner's sweep, where only the rppd coefficients move. The records below run the blocks at each temperature and supply.

## Records

`make model-records` runs the model at the tt corner with its block decks at -40, 27 and 125 C and 3.0, 3.3 and 3.6 V, and at eight temperatures from -40 to 125 C at 3.3 V, and writes doc/model_records.md and doc/model_codes.png. The target exits non-zero when a case fails, after it has written its record.

![Model frequency against trim code at tt](model_codes.png)
