# Bias power-down current

The first enable-low transient drew 4.3 uA from AVDD at tt. The detector nodes (good and the current-mirror gate) floated when both of their current sources were off, and the inverter on good conducted through from AVDD to VSS. We added power-down devices that hold the detector mirror gate and good at VSS and preset trip at AVDD, so every gate input in the block is defined while EN is low.

| Corner | pd_bias_na | pd_out_na |
|---|---|---|
| tt | 0.33 | 0.05 |
| ss_cold | 0.00004 | 0.00001 |
| ff_hot | 4.7 | 1.0 |

pd_bias_na is the AVDD current of the block averaged from 5 to 10 us of the startup testbench with EN low; pd_out_na is the leakage of the three off output mirrors drawn through the loads. The ff_hot figure is against a 20 nA budget.

As built: [bias](bias.md).
