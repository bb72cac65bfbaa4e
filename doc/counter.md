# Test-mode counter

The counter (`rtl/counter.sv`) turns the test-mode oscillator into the code that the tester reads. clk_osc and test_en are asynchronous to clk32 and each passes a two-flop synchroniser. Each rise of test_en starts one read: 640 clk32 cycles of settling, then a count of clk32 cycles from the first synchronised clk_osc edge to the 17th. If 1023 cycles of the window pass first, the code is 1023 and done is asserted. test_en low clears done and the code, and rst_n clears everything.

| port | direction | meaning |
|---|---|---|
| clk32 | in | 32 MHz counting clock |
| rst_n | in | asynchronous reset, active low |
| test_en | in | each rise starts one read |
| clk_osc | in | squarer output |
| code[9:0] | out | 16 clk_osc periods in clk32 cycles, 256 at 2.0 MHz, 1023 on a timeout |
| done | out | the code is valid, until test_en falls |

In the channel bench the same RTL runs inside ngspice through d_cosim (Icarus), compiled by `make rtl`.

## Bench and reset test

`benches/logic.py` (signoff bench `logic`) compiles and runs two Icarus benches and prints their counts.

The self-checking bench `rtl/tb/counter_tb.sv` drives the counter and a reference model (`rtl/tb/counter_model.sv`) with the same inputs and compares code and done at every clk32 cycle. The model is written as one read procedure with its own loop counters, not as a state machine, so it does not share the RTL's structure. For every frequency read the bench also checks the code against the 16 periods it measures on clk_osc itself, within one count. The cases are:

- 1.76, 2.0 and 2.24 MHz at five clk_osc phases against clk32 (2.0 MHz must read exactly 256)
- the ends of the code range at 0.54, 0.75, 1, 4, 8 and 12 MHz
- clk_osc stuck low, stuck high, stopping high after one edge, and at 0.5, 0.45 and 0.3 MHz, each of which must give 1023 with done
- repeated reads with test_en low for 1 to 4 cycles between them
- test_en held high for 4000 cycles after done while the frequency changes, with no new read
- test_en falling and rising again at five points of a read
- a reset at five points of a read, and a reset with done asserted
- 12 reads at random frequencies and phases from a fixed seed

The reset test `rtl/tb/counter_reset_tb.sv` counts every check point at which code or done is unknown (x or z): reset with no clock and every input unknown, reset with the clock running, after release, and during and inside a read with done held.

Between 0.5 and about 0.532 MHz the code is 1023 or a real count depending on where the first clk_osc edge falls, because the 1023-cycle window starts at the end of settling. The bench therefore checks the range ends at 0.54 MHz and below 0.5 MHz.

## Layout flow

`flow/run.sh` (signoff bench `flow`) takes the counter through the stock OpenROAD flow on sky130hd, in `build/flow/`, and prints the worst setup and hold slack over the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries and the violations left after detailed routing. The flow repairs at both corners (CORNERS = slow fast) with a hold margin of 0.2 ns. The SDC (`flow/counter.sdc`) sets the 31.25 ns clock with 0.25 ns of uncertainty and a 5 % early and late derate on every cell and wire delay. rst_n, code and done are timed against clk32 with 20 % of the period outside the block, which is an assumption about the tester's pins. test_en and clk_osc get an input delay so that every path from them is timed, and only their wires into the first synchroniser flops are false paths. The SDC stops with an error unless it finds exactly those two flops, so a new path from either pin can't hide. `flow/slack.tcl` times the final database with its extracted parasitics at each corner and fails on an unclocked input or an untimed endpoint.

## Results

| figure | limit | value |
|---|---|---|
| bench failures | 0 | 0 |
| unknown outputs after reset | 0 | 0 |
| worst setup slack, slow library | >= 0 ns | 22.54 ns |
| worst hold slack, fast library | >= 0 ns | 0.198 ns |
| violations after detailed routing | 0 | 0 |

These come from the `logic` and `flow` benches in the clean-clone CI run of commit 264e190. In a development run the flow placed 406 instances and took 136 s of wall time on two threads. Without the derate the slow corner's setup slack reads 22.65 ns, so the derate is applied (a development run of the flow). With PERIODS set to 15, the planted fault `counter_periods`, the bench reports 108 failures (a development run on a patched copy).
