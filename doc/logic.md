# Calibration logic

siblna_cal (`rtl/siblna_cal.sv`) is the successive-approximation search that sets the trim code at power-up. Its sequence is described in the datasheet. This page covers its own testbenches and its implementation through the stock OpenROAD flow.

## Testbenches

The `logic` bench (`benches/logic.py`) compiles the two testbenches in `benches/logic/` with Icarus (`iverilog -g2012`) in its run folder and runs them once, because no process corner, supply or temperature bears on them. It fails when a compile or a run fails or a figure is missing.

`siblna_cal_tb.sv` drives siblna_cal from a 10 MHz CAL_CLK and a behavioural replica and comparator. The comparator's trip point lies half way between a threshold code and the next code, so the largest code with a decision of 0 is the threshold, as in the search bench's reference. The comparator decides at each falling edge of CAL_CLK, and its decision is random while CAL_EN is low and for the first two cycles after CAL_EN rises. Each search is replayed decision by decision on a model of the SAR, so every trial code, the two settling cycles and DONE are checked at each edge. The result must lie within 1 LSB of the threshold, DONE must rise 11 edges after the release (12 when the release falls in the same instant as an edge and that edge misses it) and never later than 20, and the code must hold for four cycles afterwards whatever the comparator does.

| Case | Searches |
|---|---|
| thresholds 0 to 63, and every decision 1 | 65 |
| random decisions at the two codes beside the trip point (fixed seed), thresholds 0 to 63 four times | 256 |
| release 2, 0.5, 0.1 and 0.001 ns before and after an edge, thresholds 0, 21, 42 and 63 | 32 |
| release in the same instant as an edge, taken by that edge or by the next | 8 |
| reset asserted with each of edges 1 to 12 after a release, or 20 ns after it as a 5 ns pulse, then a full search | 24 |

Zero-delay RTL shows no metastability. A release inside the first synchroniser flop's recovery and removal window is taken either at that edge or at the next one, and the release cases show that either outcome costs at most one cycle and skips no step of the search. The window itself is a matter of timing, for the OpenROAD flow.

`siblna_cal_reset_tb.sv` starts three copies of siblna_cal with every flop unknown and the reset high, low from time zero or unknown, and later asserts reset in each during a search, in the same instant as a clock edge and after DONE. The comparator input is unknown whenever CAL_EN is low. From the first clock edge after reset asserts, every output bit is sampled 1 ps after each clock edge and after each output change, and every x or z is counted.

| Figure | Meaning | make logic |
|---|---|---|
| failures | failed checks of the search testbench (row logic_bench, at most 0) | 0 |
| searches, checks | searches run and checks made | 385, 10483 |
| worst_error_lsb | largest distance of a result from its threshold | 1 |
| worst_cycles | latest DONE, in edges from the release | 12 |
| reset_unknowns | unknown output bits in the reset test (row logic_reset, at most 0) | 0 |
| reset_samples | samples taken by the reset test | 424 |

These values come from `make logic` (`signoff sim signoff/siblna.toml logic --corner tt`), not from a whole signoff run. The planted fault `tests/faults/reset_sync_bypassed.patch` takes the sequencer's reset straight from RST_N, so DONE rises two edges early and the logic_bench row counts 435 failed checks.

## Implementation

siblna_cal is placed and routed on sky130hd by the stock OpenROAD flow (`make flow`, which runs `flow/run_flow.sh` into `build/flow/`). Its design configuration and constraints are in `flow/siblna_cal/`. The core is about 60 um square. The flow repairs timing at the slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) Liberty corners with a hold margin of 0.1 ns, and reads the constraints again after clock tree synthesis, so that port delays count from the mean clock arrival at the registers. The flow's own `make lvs` fails as installed and is not run.

| Port | Constraint | Reason |
|---|---|---|
| clk | CAL_CLK, 100 ns period | |
| cmp | input, 0 to 20 ns after the falling edge | the comparator decides while CAL_CLK is low, and its SR latch holds the decision through the rising edge |
| rst_n | input, 0 to 20 ns after the rising edge | asynchronous, bounded so that recovery and removal are timed at the synchroniser's flops |
| code[5:0], cal_en, done | output, valid 10 ns after the rising edge | the DAC and the replica need 40 ns to settle before the comparator evaluates |

Every path carries a 5% derate (0.95 early, 1.05 late), and the clock 0.2 ns of setup and 0.05 ns of hold uncertainty. The flow bench (`benches/flow.py`) runs the flow, takes the detailed router's violations from its final DRC report, and times the routed database in OpenSTA one corner at a time, with parasitics extracted by OpenRCX using the PDK's maximum RC rules at slow and its minimum RC rules at fast. The figures below are from `signoff sim signoff/siblna.toml flow` on the commit that carries them.

| Figure | Limit | slow | fast |
|---|---|---|---|
| violations after detailed routing | 0 | 0 | |
| worst setup slack | at least 0 ns | 8.116 | 9.279 |
| worst hold slack | at least 0 ns | 0.280 | 0.110 |
| recovery slack from rst_n | (reported) | 78.705 | 79.382 |
| removal slack from rst_n | (reported) | 0.567 | 0.210 |

The worst setup path at both corners runs from code[1]'s register to its port. The worst hold path is a removal check, from the second synchroniser flop to trial[0]. The routed block has 88 cells, 20 of them flip-flops, in a core of 3416 um2, and the flow takes about 75 s on two cores.

