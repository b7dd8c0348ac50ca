# Sequencer

The sequencer is the DAC's only logic. It runs on DVDD from the 20 MHz CLK, registers the code for the analog trees and releases the bias, then the buffers, then READY. It is written in SystemVerilog (rtl/sequencer.sv) and runs inside ngspice through d_cosim and Verilator, wrapped by sequencer_cosim.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | input | 20 MHz |
| en | input | high enables, low clears every register at once |
| dvdd_ok | input | from dvdd_monitor, low clears every register at once (power-on reset) |
| bias_ok | input | from the bias block, asynchronous |
| code[9:0] | input | sampled on the rising edge of clk |
| code_q[9:0] | output | registered code, passed unchanged to the trees |
| bias_en | output | releases the bias |
| buf_en | output | releases the three buffers |
| ready | output | READY |

## Operation

en and dvdd_ok are combined into one asynchronous clear. A two-flop reset synchroniser releases it, and its output is bias_en and also the clear of every other register. Every register therefore enters reset at once and leaves it just after a clock edge, never on one. bias_ok passes its own two-flop synchroniser.

| Event | Clock edge |
|---|---|
| bias_en rises | second edge after en (or dvdd_ok) rises |
| synchronised bias_ok rises | second edge after bias_ok rises |
| buf_en rises | 8 periods after the synchronised bias_ok |
| ready rises | 36 periods after buf_en |
| buf_en and ready fall | first edge that sees the synchronised bias_ok low, which is the third edge after bias_ok falls |

After such a fall the count starts again from the wait for bias_ok, and bias_en stays high.

code_q samples code on every edge except from the buf_en edge up to and including the ready edge. In that window it holds the code taken on the buf_en edge, so READY always rises on the code the buffers have been settling to. A new code is then taken on the first edge after READY.

## Cosimulation

`make -C rtl cosim` builds build/cosim/sequencer_cosim.so with ngspice's vlnggen script. d_cosim maps each vector most significant bit first, so the instance lists its nodes in the order of the concatenations below.

| Vector | Bits |
|---|---|
| inputs[13:0] | {code[9:0], bias_ok, dvdd_ok, en, clk} |
| outputs[12:0] | {code_q[9:0], ready, buf_en, bias_en} |

The bridges and the d_cosim instance have their delays set to those of a small standard cell (100 ps input delay, 100 ps clock to output, 200 ps output edges) because every XSPICE default is 1 ns.

## Results

The smoke bench drives the sequencer through d_cosim with ideal sources. EN rises 15 ns before a clock edge, bias_ok rises 790 ns after EN in the first wake, and it is already high in the second. The figures below come from `make sequencer_smoke`, recorded in runs/sequencer_smoke.txt, and are the same at tt, ss_cold and ff_hot, since no transistor is in the path and every threshold is half of DVDD.

| Figure | Value (ns) |
|---|---|
| bias_en_ns, EN to bias_en | 65.55 |
| buf_en_ns, EN to buf_en | 1265.5 |
| ready_ns, EN to READY | 3065.6 |
| bias_ok_to_buf_en_ns | 475.55 |
| buf_en_to_ready_cycles | 36 cycles |
| code_q9_after_en_ns, first code taken | 315.55 |
| code_q0_after_ready_ns, held code released | 50 |
| en_off_bias_en_ns, en_off_buf_en_ns, en_off_ready_ns | 0.55 |
| bias_en2_ns, buf_en2_ns, ready2_ns (second wake) | 65.5, 565.6, 2365.5 |
| bias_ok_off_ready_ns, bias_ok_off_buf_en_ns | 125.5 |
| dvdd_ok_off_bias_en_ns | 0.5 |

The figure line in the record lists the first 30 figures only. The last three rows are therefore the differences of the recorded event times (t_bias_en2 less t_en2, t_ready_off2 less t_bias_ok_off, t_bias_en_off2 less t_dvdd_ok_off and so on), which the bench forms in the same way. The 0.55 ns offsets are the bridge and d_cosim delays plus the output edge.

## Testbenches in signoff

The self-checking testbench rtl/tb_sequencer.sv (`make -C rtl tb`) runs with seeds 1, 7, 42, 1234 and 99991, each from random initial registers. It checks the counts, the hold window, bias_ok falling, en and dvdd_ok low, and power-up with en high, and prints `failures = N`. The Icarus reset test rtl/tb_reset.sv (`make -C rtl reset`) starts every register unknown, applies reset with DVDD absent and prints `unknown_outputs = N`.

Both run in signoff/korladder.toml as the command bench `sequencer` (`make -s -C rtl tb reset`), with no corners because no transistor corner bears on a logic simulation. Its figures are judged by two rows of signoff/korladder.limits.toml, which that configuration includes:

| Row | Figure | Limit |
|---|---|---|
| sequencer_bench | sequencer.failures | 0 |
| sequencer_reset | sequencer.unknown_outputs | 0 |

The same configuration runs the stock OpenROAD flow on the sequencer as the command bench `flow` (`bash flow/run.sh`, allowed 20 minutes). The script times the routed layout against flow/constraint.sdc at the slow and fast corners with a 5 % derate and the flow's own parasitics, and prints the worse of the two.

| Row | Figure | Limit |
|---|---|---|
| flow_routed | flow.route_violations | 0 |
| flow_setup | flow.setup_slack_ns | >= 0 ns |
| flow_hold | flow.hold_slack_ns | >= 0 ns |

The korladder README (Results) gives 0 failures and 0 unknown outputs, and 0 routing violations with 9.50 ns of setup and 0.116 ns of hold slack, from one `signoff run signoff/korladder.toml` (the clean-clone CI run of commit 0054e67).

## Problem notes

- [d_cosim output delay](sequencer-cosim-delay.md)
- [vlnggen library name](sequencer-vlnggen-library-name.md)
- [Smoke bench thresholds](sequencer-smoke-threshold.md)
- [Testbench hang on a missing edge](sequencer-testbench-hang.md)
- [Reset test counting every output change](sequencer-reset-monitor.md)
