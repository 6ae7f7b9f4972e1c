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

At each corner the bench runs the transistor oscillator (benches/osc.sp at code 22, stopped at 0.5 ms) beside the block decks, then one ngspice process of benches/model/oscillator.sp for every model run. The transistor frequency has settled to within 0.05% by 0.3 ms at tt, and the last 20 cycles are measured. The model runs are:

- the whole model at code 22 for 3 ms, long enough for the amplitude loop to settle;
- the passives alone, with every lag and parasitic switched off, and then each term of the frequency shift alone on top of the passives;
- all 64 codes at -40, 27 and 125 C, 0.6 ms each, with the parameters of the corner and only the rppd temperature coefficients moving.

Each model run starts with out and z at their positive peak and ctl 15% above the condition of oscillation, and leaves out the first 0.2 ms. The bench prints freq_error_pct, the model's frequency against the transistors' in percent of the latter, and trim_step_pct, the largest frequency step between neighbouring codes in percent over the three temperatures. It exits non-zero when any run fails or any figure is missing.

Run it at one corner while you work on the model:

    make model
    signoff sim signoff/bianco_sine.toml model --corner tt --samples 0 --out build/model_tt

## Results

RESULTS_TABLE

## Frequency shift at code 22

The shift terms below explain the frequency of the drawn design against its passives. Each is the model's frequency with that term alone added to the passives, against the passives alone, so the terms add up to the total only approximately. The figures come from the model, with parameters from the block runs on the extracted core and the schematic blocks named above.

SHIFT_TABLE

The buffer's lag is the largest term. At 100 kHz the buffer lags by 0.85 deg at tt, far more than a single pole at its 18.6 MHz bandwidth would give (0.31 deg), so the architecture's -2.5 f0/fb underestimates it. The gm phase term follows the architecture's -1.75% per degree at the ctl where the loop settles.

## What the model leaves out

- The trim bank's switch and tap capacitances inside R2, and the distributed capacitance of the rppd strings of R1 and R2.
- The transconductor's response to the common-mode swing of its inputs, since gm is measured with a differential drive.
- The coupling of z to the transconductor's inner nodes (21.5 fF to ctl_n in the extraction), which counts as capacitance to vss.
- Any dependence of the block figures on temperature and supply inside one corner's sweep, where only the rppd coefficients move. The records below run the blocks at each temperature and supply.

## Records

`make model-records` runs the model at the tt corner with its block decks at -40, 27 and 125 C and 3.0, 3.3 and 3.6 V, and at eight temperatures from -40 to 125 C at 3.3 V, and writes doc/model_records.md and doc/model_codes.png. The target exits non-zero when a case fails, after it has written its record.
