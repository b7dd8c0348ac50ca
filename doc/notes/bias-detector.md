# bias_ok detector

bias_ok rises only when four conditions hold at once: AVDD is above a threshold set by REFTOP, REFTOP itself is present and no longer rising, the core current is near its final value, and the start-up kick has been released. The sequencer counts the wake-up only while bias_ok is high, so a fall of any condition drops READY and restarts the count.

## Supply divider and comparator

A string of 36 rppd units (0.5 x 70 um, about 36 kOhm each, 1.3 MOhm in all) runs from AVDD through the switch XMV1 to VSS. Its tap v19 gives k*AVDD with k = 19/36, and the comparator XMC1 to XMC7 trips where k*AVDD equals REFTOP, so the rising threshold is REFTOP*36/19 = 2.698 V for REFTOP at 1.424 V. The pair is NMOS (15 / 6 um, gm/ID 18 at 0.5 uA a side) because both inputs sit near 1.42 V. Its 1 uA tail XMC7 is a fifth of the core diode XMN1, so the comparator needs no bias of its own. The PMOS mirror load runs at gm/ID 5 (2.5 / 10 um), which keeps its share of the offset at a quarter of the pair's gm. The output node al is pulled up by XMC5 and down by a 0.25 uA copy XMC6, and falls once k*AVDD exceeds REFTOP. Just after the core starts, below about 1 V, XMC5 cannot outrun XMC6 and this output reads a good supply; the low-supply guard holds bias_ok low through that window ([the sag and ramp note](bias-detector-sag.md)).

While al is low, XMH shorts the top unit, the tap becomes 19/35 and the falling threshold is REFTOP*35/19 = 2.623 V. This gives about 75 mV of hysteresis. XMH sits in a well of its own tied to v36, so that its junctions do not leak into the divider in power-down.

The threshold follows REFTOP, so a REFTOP error moves it in proportion (1 % of REFTOP is 27 mV). The switch drop (about 0.2 %) and the comparator's systematic offset put the measured thresholds 8 to 12 mV above the ideal ratio.

## REFTOP checks

The tap v13 (13/36 of AVDD, 13/35 while AVDD reads good) is compared with REFTOP by a second, smaller pair (XMQ1 to XMQ7, 4.8 / 4 um at 0.25 uA). Its output rl stays high, and holds bias_ok low, until REFTOP exceeds that tap. At 3.6 V this asks for 1.337 V, 94 % of the nominal REFTOP.

A REFTOP that is still rising passes the static check several microseconds before it ends. The slew check therefore couples REFTOP through 36 kOhm and a 1 pF cap_cmim into the diode XMM1, which XMM5 keeps at 21 nA. A REFTOP slope above about 20 mV/us pushes more than 42 nA into the mirror XMM2 against XMM3, pulls mv down, and XMM4 holds rl high. The 36 kOhm keeps the code-change kicks on REFTOP out of the check.

## Decision and power-down

A six-input NOR (XMG1 to XMG12) of al, rl, goodb, enb, kick and the low-supply guard's lowb gives ok_a, which XML1 to XML4 bring to DVDD as bias_ok. In power-down XMV1 opens the divider, the tails lose their gate drive with ng, and XMD5 to XMD9 preset al and rl high (low supply, no REFTOP) and mv high, so bias_ok starts low on every enable until the comparators have settled.

## Results

Thresholds from `make bias` (runs/bias.txt) and the bias_detector lines of runs/crossings.txt, schematic, no mismatch. AVDD ramps at 0.21 mV/us, and REFTOP ramps from 0.8 V to 1.424 V in 1 ms for the present check. The current is that of the whole bench (bias block with three bias loads) at AVDD 3.6 V, active and in power-down.

| Corner | Rising (V) | Falling (V) | REFTOP present / AVDD | Active (uA) | Power-down (nA) |
|---|---|---|---|---|---|
| tt | 2.7074 | 2.6331 | 0.3712 | 43.9 | 0.86 |
| ss_cold | 2.7066 | 2.6320 | 0.3713 | 34.3 | 0.76 |
| ff_hot | 2.7091 | 2.6356 | 0.3709 | 59.5 | 6.04 |
| ss_3v6_cold | 2.7066 | 2.6320 | 0.3713 | 34.3 | 0.87 |
| ss_3v0_hot | 2.7094 | 2.6358 | 0.3709 | 45.6 | 1.79 |
| ff_3v0_hot | 2.7091 | 2.6356 | 0.3708 | 59.5 | 5.08 |
| ff_3v6_cold | 2.7061 | 2.6315 | 0.3713 | 67.1 | 0.33 |
| sf_cold | 2.7060 | 2.6309 | 0.3714 | 39.4 | 0.74 |
| sf_hot | 2.7087 | 2.6347 | 0.3710 | 51.9 | 2.68 |
| fs_cold | 2.7065 | 2.6322 | 0.3712 | 39.6 | 0.23 |
| fs_hot | 2.7096 | 2.6363 | 0.3707 | 51.7 | 3.05 |
| ss_bcs_cold | 2.7077 | 2.6343 | 0.3708 | 43.1 | 0.71 |
| ff_wcs_hot | 2.7078 | 2.6330 | 0.3714 | 47.5 | 6.11 |

Over the three corners and ten crossings the rising threshold spans 2.7060 to 2.7096 V and the falling one 2.6309 to 2.6363 V. The previous detector spanned 2.09 to 2.79 V ([threshold spread](bias-detector-spread.md)). The nominal runs contain no offset. From the sizing plan the pair's threshold sigma is 0.74 mV a device and the load's adds about a quarter of that, so about 1.1 mV at the input and 2 mV at AVDD (6 mV at 3 sigma). The divider ratio adds about 0.04 %. No mismatch run of the detector was made.

The present ratio reads 13/35, because the present check is taken with AVDD up and XMH closed.

In the power-down column, all but a fraction of a nanoampere at ff_hot is the core, its output mirrors and the current check. The divider and the three comparators, metered apart, take under 1 nA ([leakage note](bias-detector-leakage.md)).

## Hold-out supply and the whole circuit

The lowest AVDD at which the whole circuit still holds code 1023 within 0.5 LSB, and the wake-up cases with EN high (100 us AVDD ramp, supply sag, late REFTOP), are recorded by `make avdd_ramp` in runs/avdd_ramp.txt. They are discussed in [the sag and ramp note](bias-detector-sag.md). The falling threshold (2.63 V) sits 0.37 to 0.40 V above the hold-out supply (2.22 to 2.25 V) at every locked corner. With the low-supply guard READY follows VOUT on the 100 us ramp, in the sag and with a late REFTOP at all three corners; on the ramp it rises at AVDD 2.82 to 2.83 V.

## Timing

On enable the comparators settle after the core has started, and bias_ok now follows EN by 563 ns at tt (264 ns with the previous detector). On the 10 us AVDD ramp of the start-up bench bias_ok rises at 2.91 V. Both are covered in [the speed note](bias-detector-speed.md).

As built: [bias](bias.md).
