Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
(findings R1 to R9), and a second reading of the plan and specification added
S1 to S4. Each finding below was worked into the design; the last column names
the bench or test of this project that covers it. Figures come from
``signoff sim`` on the schematic unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 31 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Interstage buffer at code 0 (input 0.400 V), ff_hot: the mirror load's
       gate node sits above the pair's source less VDSAT, the pair leaves
       saturation and A0 collapses, so code 0 (the end-point anchor) is wrong.
     - serious
     - Pair wells tied to AVDD, so the body effect lifts the pair's source by
       about 0.8 V; wide-swing NMOS cascode load. A0 at 0.400 V and ff_hot
       is 81.2 dB.
     - ``interstage_dc`` (a0_low_db, a0_high_db) at every corner;
       ``linearity`` at ff_hot.
   * - R2
     - Full-scale step with the load's gate node at 0.57 MHz inside a 4 MHz
       loop: settling 0.89 to 1.24 us against 1.0 us.
     - serious
     - First-stage current of 40 uA a side and a load sized by offset, mirror
       pole estimated at 11 MHz; cascode compensation and an 80 uA output
       stage. Settling 445 to 631 ns over corners.
     - ``settle`` (worse edge judged), ``stability``.
   * - R3
     - Offset split with the pair at gm/ID 6.3 gives 0.37 mV per buffer and
       INL of 1.58 LSB.
     - serious
     - Pair of 2000 um2 a side in eight instances (the kit draws dL per
       instance), load referred share about 0.13 mV; 0.192 mV sigma over 20
       samples at tt.
     - ``interstage_dc`` with 20 samples; ``linearity`` rows with 20 samples
       at every corner.
   * - R4
     - Input pole (source resistance times half the pair's gate capacitance)
       near the loop's crossover at mid-scale taps; 41 to 54 degrees.
     - serious
     - 250 Ohm coarse units, coarse path of five 180 Ohm switches, nulling
       resistor; the loop is judged in place at coarse codes 15, 16, 0 and 31.
     - ``stability`` (pm_even_deg, pm_odd_deg, pm_out_deg) at every corner.
   * - R5
     - Rising slew limited by the tail against Cc plus the off device's well,
       so a model with one slew rate misses the rising edge.
     - moderate
     - Both edges printed and the worse judged. The rising slew was in fact
       set by the second stage and the Miller node's swing; cascode
       compensation and a pull-up mirrored from the first stage bring the
       worse full-scale settling to 631 ns at ss_cold. The model, with
       separate rates, is not built yet.
     - ``settle`` (settle_rise_ns, settle_fall_ns), ``interstage_slew``;
       model_settle pending.
   * - R6
     - AVDD ramping with EN high: the sequencer counts blind and raises READY
       long before VOUT settles.
     - serious
     - bias_ok from the bias block (core current above half, AVDD above a
       detector at 2.48 to 2.94 V on a 10 us ramp), down-shifted to DVDD; the
       sequencer waits for it and drops READY and the buffers when it falls.
     - ``startup`` (bias_ok_ns, bias_ok_avdd_v); ``top``; sequencer
       testbench cases with late and falling bias_ok.
   * - R7
     - AVDD up with DVDD absent: the shifter latches keep any state, so
       enables can be on and VOUT floats.
     - serious
     - ``dvdd_monitor`` holds both enable latches in the off state while
       DVDD is absent, and a charge mirror sets it within 0.8 us when DVDD
       collapses.
     - ``powerdown`` (DVDD absent case), ``monitor_supply``,
       ``shifter_clear``.
   * - R8
     - REFTOP present while AVDD is below 0.9 V forward-biases the tree's
       PMOS junctions into AVDD.
     - moderate
     - Pin rule: REFTOP and REFBOT at most AVDD + 0.3 V, for the datasheet.
     - Pending: the datasheet and the crossing run with the references
       applied first are not built yet.
   * - R9
     - The top bench woke into code 0, the shortest wake.
     - moderate
     - CODE held at 1023 through the first wake, EN 1.5 ns after a CLK edge.
     - ``top`` (wake_us, ready_margin_ns).
   * - S1
     - CODE changes shortly before READY: READY rises while VOUT still slews.
     - serious
     - The code register holds from buf_en rising until READY has risen.
     - ``top`` second wake (CODE moves to 1023 about a cycle before READY);
       ``sequencer`` bench hold-window checks.
   * - S2
     - Slow AVDD ramp with EN high: bias_ok at about 1.5 V lets READY rise
       before the buffers have headroom for code 1023.
     - serious
     - AVDD detector inside bias_ok (see R6), above the buffers' minimum
       supply and below 3.0 V at every corner.
     - ``startup`` (bias_ok_avdd_v); ``make ramp`` (benches/ramp.sp): at tt
       READY rose at AVDD 2.73 V, 384 ns after VOUT settled. The other
       corners of that run are pending.
   * - S3
     - DVDD ramping with EN low: a stale enable latch turns the buffers on
       and lifts VOUT.
     - serious
     - The monitor forces both enable latches off, so they stay off until
       driven.
     - ``powerdown`` third case (DVDD ramp over 100 us, vout_ramp_mv);
       ``monitor_trip`` (enable_max_v).
   * - S4
     - DVDD rising with EN tied high: no register is cleared, READY may come
       up at 1.
     - serious
     - dvdd_ok from the monitor (low while DVDD or AVDD is absent) joins EN in
       the sequencer's asynchronous clear, released through the reset
       synchroniser.
     - ``sequencer`` bench: the Verilator testbench powers up from random
       register states (five seeds), and the Icarus reset test holds EN high
       with dvdd_ok low and counts unknown outputs.
