# Verilog-A model

The model in model/bianco_sine.va is the oscillator core written as its equations, in continuous time, for OpenVAF. `make model` compiles it into build/model/bianco_sine.osdi, which ngspice loads through `spice.osdi` of signoff/bianco_sine.toml. It uses no cross, timer, transition, idtmod or absdelay, because OpenVAF compiles them wrongly.

## Equations

The passive network is the one of the architecture. R1 is the Thevenin pair R1a from vref to z and R1b from z to vss, C1 runs from z to n, C2 from n to vss, and R2 from n to out. vmid is R1b/(R1a + R1b) times vref.

R2 is the trim bank as drawn, a chain from n to out of the fixed part and the six segments, largest first, with a node at every tap. A 1 on bit i opens switch i and puts segment i in series, so the element between two taps is

    s(T) R2seg_i   for a 1,   Ron   for a 0

and the fixed part is s(T) R2fixed. s(T) = (1 + TC1 dT + TC2 dT^2) scales every rppd resistance from the temperature of the block runs, with TC1 = 170 ppm/K and TC2 = 0.4 ppm/K^2 about 27 C. The switch resistance Ron is taken at the corner and not scaled. At 100 kHz the chain is the same as the sum of its parts, R2 = s(T) (R2fixed + sum of bit_i R2seg_i) + (6 - sum of bit_i) Ron.

Each tap carries the capacitance of the switches that meet there and half the rppd capacitance of the two pieces on either side. A closed switch puts half of its capacitance Con on each of its taps, and an open one puts Coff on each. The rppd capacitance is taken in proportion to resistance, from one trim unit. At code 22 this chain matches the two-port of the trim bank's schematic at 100 kHz within 2% for the capacitance seen at n (131 against 133 fF) and within 4% for the transfer term (202 against 209 fF), in an ngspice run outside signoff with the fast corner's passives at 27 C on revision 1c627f0.

The transconductor drives z with gm(ctl) vlim tanh(vd/vlim), where vd is out - n after one pole whose phase at 100 kHz equals the measured phase of gm. gm, its phase and the output conductance at z are cubics in ctl - 1.5 V, fitted to the block runs at nine levels from 0.5 to 2.5 V. The capacitance at z includes the rppd capacitance that the two strings of R1 hang on z. The buffer drives out from vmid + bgain (z - vmid) through one pole with the measured phase of the buffer at 100 kHz, and through its output resistance. Capacitors to vss at z, n and out carry the parasitics, and the coupling between z and n adds to C1.

The amplitude loop is continuous too. A weak-inversion follower charges the hold capacitor pk as ibleed (exp((out - pk)/(n Ut)) - 1), against its bleed current, and the replica sits at vref - n Ut ln 8. The integrator moves ctl at -(pk - rep)/taui, and a zero adds -(tauz/taui)(pk - rep), clamped to the control range of 0.5 to 2.5 V. These values (12.5 pF, 25 nA, taui of 1.26 ms, tauz of 0.2 ms) are the architecture's and are not measured, so the model's start-up is only indicative. Its frequency does not depend on them.

## Parameters from the block runs

The model bench (`model` in signoff/bianco_sine.toml, measure/model.py) runs these decks of benches/model/ at each corner, through signoff's header and cells, and fills the model's parameters from their figures.

| Deck | View | Figures | Model parameters |
|---|---|---|---|
| passives.sp | kit devices | one rppd unit of R1 (1 um by 190 um), one 5 pF cap_cmim unit, the capacitance at z of R1's eleven units with vref and vss held, one trim unit (1 um by 5.9 um) | R1a (2 units), R1b (9 units), C1 and C2 (4 units each), R1's part of cz, the trim bank's rppd capacitance per ohm |
| trim_bank.sp | schematic of the trim bank | resistance at code 0 and with each bit alone, one closed switch, the capacitance of a closed switch and of one terminal of an open one | R2fixed, R2seg0 to R2seg5, Ron, Con, Coff |
| transconductor.sp | schematic of the transconductor | gm and its phase at 100 kHz, output conductance and capacitance at z, input capacitance on n and out, all at nine levels of ctl; the current at +-0.3 V of input | gout cubic, vlim, the transconductor's part of cz, cn and cout |
| buffer.sp | schematic of the buffer | closed-loop bandwidth, input capacitance at z, output resistance, with the real trim bank at code 22 on out | the buffer's part of cz, rout |
| core.sp | extracted core | (out - vmid)/(z - vmid) at 100 kHz, z probed inside the core; z and n per volt on out with the loop opened at out, at nine levels of ctl | bgain, bphase, gm and phase cubics |

The wiring capacitance at z, n and out is read from the extracted core in signoff's netlist. Every capacitor at such a net counts to vss, except the one between z and n, which adds to C1. The schematic blocks carry their own wire-load estimates as well (10 fF at z in the transconductor), which then count twice, about 0.05% of the frequency.

The buffer's phase comes from the drawn core, because its extraction adds lag that the schematic buffer does not have (-0.85 deg against -0.78 deg at tt). The transconductor's gm and phase come from the drawn core too. Its output current cannot be probed there, so core.sp forces out at its own operating point through 1 mOhm with a 1 V AC signal, and measure/model.py takes the current into z from the node equation at z:

    i = z (1/R1 + gout + j w Cz) + j w (C1 + Czn) (z - n),    gm = i / (1 - n)

with z and n the probed responses and the other terms from the block runs. By the same equation, an error of 50 fF in Cz moves the phase by about 0.07 deg. The bench fails when this gm differs from the schematic's by more than 20% at any level. The schematic's gm phase is printed beside the drawn core's for comparison (gm_phase_schematic_deg and gm_phase_deg, at the model's settled ctl).

## Model bench

At each corner the bench runs the block decks, then one ngspice process of benches/model/oscillator.sp for every model run, and last the transistor oscillator (benches/osc.sp at code 22, stopped at 0.6 ms), one ngspice run at a time. The last 20 cycles before 0.6 ms are measured. The amplitude loop has not settled by then at any corner, because the start-up overshoot is still being pulled back, and the bench prints the transistors' amplitude and gm control over those cycles (transistor_amplitude_mv, transistor_ctl_v). At fast, where the error is largest, the frequency rises as the amplitude falls. A 1.3 ms run of the same deck outside CI, on revision 1c627f0, gives 108.15 kHz over the 20 cycles before 0.5 ms (543 mV), 108.53 kHz before 0.6 ms (523 mV), and 108.91 kHz once the amplitude has settled at 399 mV after 1.0 ms. The model runs are:

- the whole model at code 22 for 3 ms, long enough for the amplitude loop to settle;
- the passives alone, with every lag and parasitic switched off, and then each term of the frequency shift alone on top of the passives (seven terms);
- all 64 codes at -40, 27 and 125 C, 0.6 ms each, with the parameters of the corner and only the rppd temperature coefficients moving.

Each model run starts with out and z at their positive peak and ctl 15% above the condition of oscillation, and leaves out the first 0.2 ms. The bench prints freq_error_pct, the model's frequency against the transistors' in percent of the latter, and trim_step_pct, the largest frequency step between neighbouring codes in percent over the three temperatures. It exits non-zero when any run fails or any figure is missing.

Run it at one corner while you work on the model:

    make model
    signoff sim signoff/bianco_sine.toml model --corner tt --samples 0 --out build/model_tt

## Results

The figures below come from `signoff sim signoff/bianco_sine.toml model --corner tt`, `--corner slow` and `--corner fast`, each with `--samples 0`, on the files of revision b26f505. The transistor oscillator is the schematic blocks with the merged extraction of the core, and the model takes its parameters from the block runs of the same corner.

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| Transistor oscillator at code 22, 20 cycles before 0.6 ms | | 91.68 kHz | 77.31 kHz | 108.53 kHz |
| Transistor amplitude over the same cycles | | 523 mV | 486 mV | 523 mV |
| Model at code 22 | | 91.73 kHz | 77.30 kHz | 109.13 kHz |
| freq_error_pct (row model_agreement) | at most 2% | 0.05% | 0.01% | 0.55% |
| trim_step_pct (row model_trim_step) | 0 to 2% | 1.84% | 1.80% | 1.84% |
| Model at code 0, 27 C | | 122.62 kHz | 102.22 kHz | 148.77 kHz |
| Model at code 63, 27 C | | 68.31 kHz | 57.05 kHz | 82.93 kHz |
| Model amplitude at code 22 | | 403.2 mV | 406.0 mV | 398.4 mV |
| Model gm control at code 22 | | 1.179 V | 1.217 V | 1.117 V |

Against the settled transistor frequency at fast (108.91 kHz, from the 1.3 ms run above) the model is 0.20% high. The largest trim step is between codes 0 and 1 at every corner. It grew from 1.67% to 1.80 to 1.84% when the capacitance of the trim bank and of R1 and the drawn core's gm phase entered the model, because these terms pull the high codes down more than the low ones.

The main parameters at the same runs, with gm and its phase taken at the model's settled gm control:

| Parameter | tt | slow | fast |
|---|---|---|---|
| R1 | 79.99 kOhm | 87.14 kOhm | 73.47 kOhm |
| C1, C2 | 20.01 pF | 22.01 pF | 18.02 pF |
| Switch resistance | 58.5 Ohm | 84.5 Ohm | 55.1 Ohm |
| Closed switch, open switch terminal | 441 and 52.9 fF | 430 and 54.2 fF | 447 and 51.9 fF |
| rppd capacitance of one trim unit | 1.00 fF | 1.00 fF | 1.00 fF |
| gm (drawn core) | 26.8 uS | 24.1 uS | 29.7 uS |
| gm phase at 100 kHz, drawn core | -0.97 deg | -0.70 deg | -1.44 deg |
| gm phase at 100 kHz, schematic | -0.86 deg | -0.72 deg | -1.15 deg |
| Output resistance at z | 19.9 MOhm | 18.6 MOhm | 20.7 MOhm |
| Buffer gain at 100 kHz (drawn core) | 1.0009 | 1.0039 | 0.9986 |
| Buffer phase at 100 kHz (drawn core) | -0.85 deg | -1.04 deg | -0.70 deg |
| Buffer bandwidth (schematic) | 18.6 MHz | 7.5 MHz | 15.8 MHz |
| Capacitance at z, n and out | 429, 353 and 256 fF | 430, 353 and 256 fF | 429, 354 and 257 fF |
| R1's part of the capacitance at z | 101 fF | 101 fF | 101 fF |
| z to n coupling | 35.9 fF | 35.9 fF | 35.9 fF |
| vlim | 0.34 V | 0.37 V | 0.30 V |

The model settles at a higher gm control than the transistors (1.12 to 1.22 V against 1.03 to 1.19 V over the same cycles), because its tanh limit, fitted to the schematic transconductor's DC current at +-0.3 V, compresses more at 400 mV than the oscillator does. The frequency depends little on it.

## Frequency shift at code 22

The shift terms below explain the frequency of the drawn design against its passives. Each is the model's frequency with that term alone added to the passives, against the passives alone, so the terms add up to the total only approximately. The figures come from the model, with parameters from the block runs on the extracted core and the schematic blocks named above.

| Term | tt | slow | fast |
|---|---|---|---|
| Passives alone | 99.75 kHz | 83.34 kHz | 120.51 kHz |
| Buffer lag (shift_buffer_lag_pct) | -3.49% | -3.56% | -3.48% |
| gm phase (shift_gm_phase_pct) | -1.65% | -1.01% | -2.88% |
| Capacitance at z, R1's rppd included (shift_cz_pct) | -2.05% | -1.88% | -2.26% |
| Output resistance at z (shift_rz_pct) | +0.21% | +0.24% | +0.18% |
| Capacitance at n and out, z to n coupling (shift_cn_pct) | -0.98% | -0.88% | -1.09% |
| Trim bank's switch and rppd capacitance (shift_trim_cap_pct) | -0.85% | -0.76% | -0.97% |
| Buffer gain (shift_buffer_gain_pct) | -0.00% | -0.01% | +0.01% |
| Whole model (shift_total_pct) | -8.05% | -7.24% | -9.44% |
| Transistor oscillator against the passives | -8.09% | -7.24% | -9.94% |
| Left unexplained (transistors against the model) | -0.05% | +0.01% | -0.55% |

The architecture asks the total shift to stay under 6% at the slow corner. The model and the transistors both put it at 7.24% there, and the slow corner still trims, at code 2.

The buffer's lag is the largest term. At 100 kHz the buffer lags by 0.85 deg at tt, far more than a single pole at its 18.6 MHz bandwidth would give (0.31 deg), so the architecture's -2.5 f0/fb underestimates it. The gm phase term follows the architecture's -1.75% per degree at the ctl where the loop settles. The capacitances of R1's rppd and of the trim bank's switches had no place in the frequency budget, and together they take 1.3, 1.2 and 1.5% at tt, slow and fast.

## What the model leaves out

- The wiring capacitance of the trim bank's taps in the extraction, whose nets have no names to read. The schematic estimate is 5 fF a tap, against 50 to 450 fF of switch capacitance.
- The transconductor's response to the common-mode swing of its inputs, since gm is measured with a differential drive.
- The buffer's input capacitance with the loop opened at out, which can differ from the closed-loop figure that the node equation at z uses.
- The coupling of z to the transconductor's inner nodes (21.5 fF to ctl_n in the extraction), which counts as capacitance to vss.
- The loads on out of the peak detector's follower and the comparator's input, which the block decks leave out. The transistor oscillator has them. In an AC run of the extracted core at fast, outside signoff, they did not move the core's pole pair.
- Any dependence of the block figures on temperature and supply inside one corner's sweep, where only the rppd coefficients move. The records below run the blocks at each temperature and supply.

## Records

`make model-records` runs the model at the tt corner with its block decks at -40, 27 and 125 C and 3.0, 3.3 and 3.6 V, and at eight temperatures from -40 to 125 C at 3.3 V, and writes doc/model_records.md, doc/model_codes.png and doc/model_temperature.png. The temperature curve is at code 14, the code that the trim bench keeps at tt. In the record made on revision e5d4c94, code 14 is also the model's own code nearest 100 kHz at 27 C and 3.3 V (99.85 kHz), and its frequency falls from 100.78 kHz at -40 C to 97.69 kHz at 125 C. The target exits non-zero when a case fails, after it has written its record.

![Model frequency against trim code at tt](model_codes.png)

![Model frequency at code 14 against temperature at tt](model_temperature.png)
