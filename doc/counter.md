# Reciprocal counter

The counter `sine_counter` (rtl/sine_counter.sv) measures the frequency of sq against the tester clock tclk. sq passes a two-flop synchronizer into the tclk domain, and a third flop finds its rising edges. After a rising edge of start, the counter counts tclk cycles from one rising edge of sq to the 64th after it, then asserts done and holds the count. The frequency follows as

    f = 64 x 10 MHz / count

so 100 kHz reads 6400, and the trim range reads from 4740 (135 kHz) to 8650 (74 kHz). The synchronizer places each edge of sq on a tclk edge, so a count is exact to one cycle, which is 0.016% at 100 kHz and 0.021% at 135 kHz. The counter works on the 1.2 V rail vddd and is built on sg13g2_stdcell through the stock OpenROAD flow.

## Ports

| Port | Direction | Width | Use |
|---|---|---|---|
| tclk | input | 1 | tester clock, 10 MHz |
| rst_n | input | 1 | reset, active low, asserted asynchronously and released on tclk |
| start | input | 1 | a rising edge arms a new measurement, synchronous to tclk |
| sq | input | 1 | squared sine from the level-down inverter, asynchronous to tclk |
| done | output | 1 | high from the end of the 64th period until the next start edge or reset |
| count | output | 16 | tclk cycles over 64 periods of sq, valid while done is high |

## Measurement

You drive start high for at least one tclk cycle, set up to the rising edge of tclk like any synchronous input. The rising edge that first samples it high clears done and count. The window opens at the first rising edge of sq that leaves the synchronizer after that, so an edge of sq up to two tclk cycles before start can still open it. done is asserted two to three tclk cycles after the 64th rising edge of sq that follows, and count holds its value from then on. Leaving start high does not restart the count, and a new rising edge of start during a count discards it and opens a new window.

Read count once done is high and compute f from the formula above. The production trim reads the count at the middle code 32, computes the code from it and confirms that code and its two neighbours, as the trim section of the README describes.

## Special cases

| Case | Behaviour |
|---|---|
| sq never toggles | done stays low and count stays 0 |
| sq stops during a count | count stops at 65535 and done stays low |
| sq slower than 9.77 kHz | done is asserted with count at 65535 |
| start high when reset is released | the first tclk edge after release takes it as a rising edge and arms the counter; the window opens at the first rising edge of sq that comes more than three tclk cycles after rst_n rises |

rst_n low clears done and count at once, without a tclk edge. Two reset flops release the rest of the counter on the second rising edge of tclk after rst_n rises, so the release never races a clock edge. The synchronizer of sq resets high, so that no rising edge is taken before it holds two samples of sq: a high sq at the release shows no edge, and a low one waits for its next rise.

## Verification

Two testbenches in benches/logic/ run in Icarus Verilog (`iverilog -g2012`). A behavioural sine source places the edges of sq at the zero crossings of a sine of a given frequency and start phase, and moves each edge by Gaussian jitter. Every draw comes from a fixed seed. The functional bench records the time of each rising edge of sq and checks each count against the exact number of tclk periods between the edges that open and close its window, within one cycle. It also checks that done rises no earlier than the 64th period and at most four tclk cycles after it, and that done and count hold for five more periods.

| Case | Checked |
|---|---|
| 73.988, 80, 91.4, 100, 110, 124 and 135.02 kHz, and six random frequencies in the trim range, each at a random phase | count, done timing, hold |
| 2, 20 and 50 ns rms of edge jitter at 100, 91.4 and 135 kHz | count, done timing, hold |
| start held high through a measurement | count, hold |
| a second start edge after 20 periods | done rises once, count of the second window |
| sq held low, then high, for 2 ms | done stays low, count stays 0 |
| 9.8 kHz (count 65306) and 9.7 and 5 kHz (saturated) | count, saturation at 65535 |
| sq stopped after 10 periods | count saturates at 65535 and stays there, done low |
| start held high while rst_n is released 0.05, 0.30, 0.55 and 0.80 periods after a rising edge of sq at 100 kHz, so with sq high and with sq low | cleared outputs during the reset, count, done timing, hold |

The reset test starts with rst_n low, sq unknown and tclk stopped, and checks that done and count are known and cleared before the first tclk edge and on every cycle while rst_n is held. It then asserts rst_n between clock edges in the middle of a count, with done asserted, and as a 30 ns pulse. Each time it checks the outputs while rst_n is low, from 1 ns after it falls, and on every cycle for 20 to 100 cycles after release. A measurement after the resets must still be correct. Both benches also count an unknown output on any cycle as a failure of the reset row.

`make logic` runs both benches into build/icarus. The sign-off bench `logic` runs the same script, which prints the figures failures and unknown_outputs and fails when Icarus is missing or a bench stops without its result line.

| Figure | Result | Limit |
|---|---|---|
| failed checks, functional bench (161 checks) and reset test (421 checks) | 0 | 0 |
| unknown outputs | 0 | 0 |

These come from `signoff sim signoff/bianco_sine.toml logic --corner tt` on revision 527569e (RTL in Icarus 13.0).

The planted fault tests/faults/counter_63_periods.patch advances the period count on the edge that opens the window, so the counter measures 63 periods. The clean-clone .ci/run of revision b8362bc applied it to a copy, where the functional bench reported 49 failed checks and the reset test 2, so the logic_bench row catches it.

## Physical design

`make flow` runs the stock OpenROAD flow for ihp-sg13g2 from flow/config.mk into build/orfs, then times the routed design with flow/report.tcl. The sign-off bench `flow` runs the same script in its own run folder. The flow synthesises the RTL with the slang front end and repairs timing at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners together. The constraints in flow/constraint.sdc give tclk a 100 ns period and 0.1 ns of uncertainty, and a derate of 5% early and late on every cell and net. start has input delays of 20 ns (max) and 1 ns (min), and done and count have output delays of 20 ns (max) and 0 ns (min). sq and rst_n are false paths, because only the first synchronizer flop reads sq and only the reset flops read rst_n. The paths from the reset flops to the other registers are timed as recovery and removal checks.

The clock tree keeps clusters of 8 sinks at most to stay within the Liberty fanout limit, the routing tracks are placed on the cells' grid (0.48 um in x, 0.42 um in y), and only fill cells without decap fill the rows.

| Figure | slow | fast | Limit |
|---|---|---|---|
| setup slack | 78.806 ns | 79.481 ns | at least 0 |
| hold slack | 0.379 ns | 0.095 ns | at least 0 |
| detailed-route DRC markers | 0 | | 0 |
| nets with antenna violations | 0 | | 0 |

The figures come from `signoff sim signoff/bianco_sine.toml flow --corner tt` on revision 527569e, with OpenROAD 26Q2 and Yosys 0.69. The design holds 184 cells (32 flip-flops, 9 clock buffers and 35 repair buffers among them) and 3057 um2 on a die of 128.5 um square, 36% of its core. The flow took about 90 s.

Note that both corners are timed with the one parasitic extraction that OpenRCX makes in the flow, so the RC spread between corners is covered only by the 5% derate. The kit's KLayout DRC deck and LVS were not run on the counter's GDS, and the routed netlist is not simulated with the transistor oscillator: the counter bench runs the RTL in Icarus under d_cosim.
