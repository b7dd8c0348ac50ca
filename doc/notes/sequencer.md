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

The smoke bench (sequencer_smoke, tt, DVDD 1.2 V) gave the figures below. EN rises 15 ns before a clock edge, bias_ok rises 790 ns after EN in the first wake, and it is already high in the second.

| Figure | Value |
|---|---|
| bias_en_ns, EN to bias_en | 65.55 |
| buf_en_ns, EN to buf_en | 1265.55 |
| ready_ns, EN to READY | 3065.55 |
| bias_ok_to_buf_en_ns | 475.55 |
| buf_en_to_ready_cycles | 36 |
| code_q0_after_ready_ns, held code released | 50 |
| en_off_bias_en_ns, en_off_buf_en_ns, en_off_ready_ns | 0.55 |
| bias_en2_ns, buf_en2_ns, ready2_ns (second wake) | 65.55, 565.55, 2365.55 |
| bias_ok_off_ready_ns, bias_ok_off_buf_en_ns | 125.55 |
| dvdd_ok_off_bias_en_ns | 0.55 |

The 0.55 ns offsets are the bridge and d_cosim delays plus the output edge. The testbench rtl/tb_sequencer.sv (`make -C rtl tb`, seeds 1, 7, 42, 1234 and 99991 with random initial registers) printed `failures = 0` for every seed. It checks the counts, the hold window, bias_ok falling, en and dvdd_ok low, and power-up with en high. It is not yet part of any signoff configuration.
