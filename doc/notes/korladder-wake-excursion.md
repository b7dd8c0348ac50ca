# Output excursion during wake-up

In the top bench at tt (schematic) the output does not rise cleanly to its held code when the buffers are released. With code 1023 held it first sits near 0.40 V for about 0.7 us, then overshoots to 1.58 V at 4.2 us and is back within 0.5 LSB only about 30 ns before READY rises at 4.63 us. With code 0 held (second wake) it climbs to about 1.0 V before it falls back to 0.40 V. The first cut of the output buffer, a copy of the interstage buffer used as a stand-in, made it worse and gave ready_margin_ns = -116 ns.

The cause is the start-up of the interstage buffers. While powered down their first-stage output is parked at VSS, so the second stage is off and its PMOS source pulls the output up once the bias returns. The 22 pF Miller capacitors then have to be slewed back at about 2 V/us, which uses most of the 36-cycle READY window.

The row is met at tt with 29 ns to spare, which is too little to hold at the slow corner. The fix belongs to the buffer: park its internal nodes at their operating levels, or hold the output stage off until the first stage has its current. It is listed as pending until that change lands.
