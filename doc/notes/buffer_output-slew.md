# Output buffer: rising slew at ss_cold with the low bias current

With a 35 uA tail, Cc = 3 pF and a pair at gm/ID 8, buffer_output_slew met 8 V/us at every corner with the nominal 5 uA bias (9.6 V/us rising at ss_cold). The bias block delivers only 4.0 uA at ss_cold, however, and with that current the rising slew fell to 7.69 V/us (buffer_output_slew, ss_cold, ibias = 4 uA).

The rising slew is below the falling one because the tail node must climb with the input, so the tail current also charges the pair's wells and the tail's own junctions. It is close to Itail / (Cc + Ctail).

We reduced Cc to 2.4 pF and lowered the pair to gm/ID 6 (L = 2 um, W = 25 um), so GBW stays near 7 MHz while Itail / Cc rises by a quarter. The second stage keeps 60 uA, which is just below Itail (1 + CL / Cc), so the rise is shared between the two limits. buffer_output_slew at ss_cold with 4 uA now reads 9.11 V/us rising and 10.05 V/us falling, for the same 100 uA at tt.

As built: [buffer_output](buffer_output.md).
