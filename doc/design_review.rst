Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
(findings R1 to R9), and a second reading of the plan and specification added
S1 to S4. A review of the first cut, with a few single-corner runs of its own,
added C1 to C11. A review of the signed-off design added D1 to D15, a reading
of the revised plan E1 to E5, and a reading of the datasheet's wake-up text
against the project's records W1; rows that the next round of margin work
(current, wake-up, power-down, supply rejection, a compact core) takes say so.
Each other finding below was worked into the design or its datasheet; the last
column names the bench or test of this project that covers it. Figures come
from ``signoff sim`` on the schematic unless a row says otherwise; rows C1 on
were run with fine_core extracted from its drawn layout where the bench
instantiates it.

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
     - ``buffer_interstage_dc`` (a0_low_db, a0_high_db) at every corner;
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
     - ``buffer_interstage_dc`` with 20 samples; ``linearity`` rows with 20 samples
       at every corner.
   * - R4
     - Input pole (source resistance times half the pair's gate capacitance)
       near the loop's crossover at mid-scale taps; 41 to 54 degrees.
     - serious
     - 250 Ohm coarse units, coarse path of five 180 Ohm switches, Miller
       capacitor returned to the load's cascode source (no nulling resistor);
       the loop is judged in place at coarse codes 15, 16, 0 and 31.
     - ``stability`` (pm_even_deg, pm_odd_deg, pm_out_deg) at every corner.
   * - R5
     - Rising slew limited by the tail against Cc plus the off device's well,
       so a model with one slew rate misses the rising edge.
     - moderate
     - Both edges printed and the worse judged. The rising slew was in fact
       set by the second stage and the Miller node's swing; cascode
       compensation and a pull-up mirrored from the first stage bring the
       worse full-scale settling to 631 ns at ss_cold. The model takes
       each edge's slew rate from the block's own full step, because the
       rising edge dips after its fast first part and its 20 to 80 % rate
       put the model 31 % fast at tt (doc/notes/model-settling.md).
     - ``settle`` (settle_rise_ns, settle_fall_ns), ``buffer_interstage_slew``;
       ``model`` (model_settle at tt, ss_cold and ff_hot).
   * - R6
     - AVDD ramping with EN high: the sequencer counts blind and raises READY
       long before VOUT settles.
     - serious
     - bias_ok from the bias block (core current above half, AVDD above a
       detector at 2.89 to 2.94 V on a 10 us ramp over the corners and
       crossings), down-shifted to DVDD; the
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
     - ``powerdown`` (DVDD absent case), ``dvdd_monitor_supply``,
       ``level_shifter_clear``.
   * - R8
     - REFTOP present while AVDD is below 0.9 V forward-biases the tree's
       PMOS junctions into AVDD.
     - moderate
     - Pin rule: REFTOP and REFBOT at most AVDD + 0.3 V, for the datasheet.
     - ``make avdd_ramp`` (reftop_early_ua, runs/avdd_ramp.txt): with AVDD
       at 0 V REFTOP delivers 4.6 mA at tt, 4.1 mA at ss_cold and 5.9 mA at
       ff_hot into the circuit, falling to 0.27 mA as AVDD passes 0.66 V
       (tt), against 0.13 mA in operation. The pin rule stands and the
       datasheet states it under its operating conditions.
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
       READY rose at AVDD 2.73 V, 384 ns after VOUT settled. On the
       100 us ramp (``make avdd_ramp``, runs/avdd_ramp.txt) READY rises at
       AVDD 2.82 to 2.83 V, 196 ns or more after VOUT settled, at tt,
       ss_cold and ff_hot (see D2).
   * - S3
     - DVDD ramping with EN low: a stale enable latch turns the buffers on
       and lifts VOUT.
     - serious
     - The monitor forces both enable latches off, so they stay off until
       driven.
     - ``powerdown`` third case (DVDD ramp over 100 us, vout_ramp_mv);
       ``dvdd_monitor_trip`` (enable_max_v).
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
   * - C1
     - The start-up bench loaded the bias outputs with 4/4 um PMOS diodes.
       With one interstage buffer's real bias input on ib_even from the
       start, the bias took 1144 ns at tt against 500 ns.
     - serious
     - The bench now holds the bias block, both interstage buffers, the
       output buffer, the enable shifters, the monitor and the sequencer in
       d_cosim, so buf_en comes eight cycles after bias_ok. The core current
       (read on its resistor) is within 2 % 377, 391 and 367 ns after EN at
       tt, ss_cold and ff_hot; the buffers' bias diodes and tail gates load
       the core only from buf_en, whose kick it recovers from in 90 to
       110 ns. Each buffer's supply current is within 2 % 1.07 to 1.60 us
       after buf_en, inside the 1.8 us buffer window. No circuit change was
       needed for the row.
     - ``startup`` (start_ns, bias_kick_ns, buffer_even_ns, buffer_odd_ns,
       buffer_out_ns) at every corner.
   * - C2
     - The settling extractor's tests held monotonic waveforms only, so an
       extractor that returned the first entry into the band passed them
       all.
     - serious
     - A ringing case (50 ns period under a 100 ns envelope) whose last
       exit, 753.3 ns from its formula, must be found within 1.5 ns. With
       the first-entry mutation applied to a copy the new test reads 487 ns
       and fails.
     - ``tests/test_settling.py``.
   * - C3
     - The wake extractor's tests passed with a 2 LSB band in place of
       1 LSB; no garbled number under a valid header; the linearity tests
       repeated one order instead of reversing it.
     - moderate
     - A case where VOUT enters the band 363 ns after READY (wake
       1.963 us within 6 ns; the 2 LSB mutation reads 1.927 us and fails);
       a garbled number under a valid header fails and names its line, as
       does nan; a real reversed code order, and two unequal code errors in
       both orders. Band entry is interpolated between time points.
     - ``tests/test_wake.py``, ``tests/test_linearity.py``.
   * - C4
     - top at ff_hot: READY rose at 19.53 us, before CODE moved at 19.55 us,
       so the in-wake code change was not exercised there.
     - moderate
     - CODE moves at 19.2 us, 1374 to 1474 ns after buf_en and 326 to
       426 ns before READY at tt, ss_cold and ff_hot. With
       ``--code-change-wake 2`` the wake extractor fails when no CODE
       change falls between buf_en and READY, or when the register moves
       during that hold.
     - ``top`` (change_after_buf_en2_ns, change_before_ready2_ns);
       ``tests/test_wake.py``.
   * - C5
     - Interstage cascode XM4C out of saturation at ff_hot (VDS 0.18 V
       against VDSAT 0.22 V) with the bias block's 8.0 uA; the block benches
       used an ideal 5 uA.
     - moderate
     - Every buffer block bench takes its bias from the bias block. Cascodes
       doubled to 88 um and the driver at L = 2 um lift n1 to 0.85 V at
       ff_hot. A0 is at least 80.9 dB at 0.400 V and 88.1 dB at 1.424 V at
       every locked corner and at ff, 3.0 V, 125 C.
     - ``buffer_interstage_op`` and ``buffer_interstage_dc`` (``make
       buffer_interstage``); ``buffer_interstage_dc`` in ``make
       crossings``.
   * - C6
     - bias_ok's AVDD detector at ss, -40 C, bcs rppd, 3.0 V tripped at
       2.94 to 3.0 V, and EN to bias_ok took 432 ns there.
     - moderate
     - The detector's trip copy (XMA1) is cut from 2 to 1.56 uA, which
       lowers the threshold by about 0.1 V; the current-good check keeps its
       own 6 uA. On the 10 us ramp bias_ok rises at 2.58 V (tt), 2.82 V
       (ss_cold), 2.87 V (ss, bcs rppd, -40 C) and 2.28 V (ff_hot); EN to
       bias_ok is 238 to 376 ns. The threshold spreads 2.09 to 2.79 V
       static over the crossings, too wide to also hold READY back on a
       slow AVDD ramp at ff_hot; the divider detector of D2 replaced it.
     - ``startup`` (bias_ok_avdd_v, bias_ok_ns); ``bias_detector`` and
       ``bias_startup`` in ``make crossings``; whole circuit on the AVDD
       ramp in ``make avdd_ramp``.
   * - C7
     - Power-down current at ff_hot is junction leakage (the pair's p+
       junctions into their AVDD wells, the trees' PMOS junctions), so its
       margin rested on estimated diffusion areas.
     - moderate
     - Measured again with fine_core extracted from its drawn layout:
       152.5 nA at ff_hot (160.9 nA on the schematic), against 200 nA.
     - ``powerdown`` (pd_current) at ff_hot, extracted core.
   * - C8
     - The Icarus reset test looked for unknown outputs at four moments.
     - minor
     - One check at 1 ns, then every change of the 13 outputs is checked.
       A copy of the sequencer that leaves buf_en unknown during the buffer
       count was counted 0 by the old test and 1 by the new one.
     - ``sequencer`` (sequencer.unknown_outputs).
   * - C9
     - No wire load estimates on the coarse taps, the enable lines and their
       complements, hold and bias_ok.
     - minor
     - 20 fF on each coarse tap, 40 fF on bias_on and bias_onb, 80 fF on
       buf_on and buf_onb, 30 fF on bias_ok and dvdd_ok, 100 fF on hold.
       The estimates on n0 and n32 are gone, since the drawn core carries
       its own wiring (0.62 pF on each); the stability bench, which breaks
       the loops inside the core, puts that figure on n0 and n32.
     - Every whole-circuit bench (spice/dac_core.spice,
       spice/korladder.spice).
   * - C10
     - Thirteen block benches ran from no configuration; stale text in R4,
       the sequencer note and the compensation note; .ci/run did not call
       the test command.
     - minor
     - Block benches are named after their cell and run from
       runs/blocks.toml through ``make BLOCK`` and ``make blocks``, which
       record them in runs/; each block has one as-built note that its
       problem notes link from; R4 and both notes mended; .ci/run calls
       ``make test``.
     - ``make blocks``; runs/*.txt.
   * - C11
     - CI wall time set by powerdown (1069 s) and top (1061 s) at ss_cold.
     - minor
     - powerdown runs with the KLU solver, 137 s at ss_cold with the same
       cases. top takes a 25 ns maximum step with the clock and PWL edges as
       breakpoints, KLU and fewer saved vectors, and stops at 20.5 us:
       310 s against 1039 s at ss_cold on the same netlist, with the same
       figures to 0.1 %. signoff notes that the powerdown bench's operating
       point comes from ngspice's transient fallback; its supplies start at
       0 V and ramp, and its currents are averaged after 5 us.
     - .ci/run prints its wall and CPU time. The clean-clone run of commit
       0054e67 took 1511 s and 131 minutes of CPU, with the linearity
       sweep and the startup bench on KLU.
   * - D1
     - Code 511 to 512 and back at tt, whole circuit: VOUT dips 48 LSB and
       overshoots 17 LSB (2.3 nV*s); the shifters' true and complement edges
       are 2.1 ns apart.
     - serious
     - Level shifters take both outputs from one latch node with a deskew
       pair (skew within 0.15 ns, doc/notes/level_shifter-skew.md). A
       deglitch hold (1 um gate, half-size dummies, 2 pF cap_cmim) is
       placed in front of the output buffer, opened by the sequencer's
       trackb on the sampling edge and closed four edges after the code
       loads. trackb is active high, so a shifter cleared by the DVDD
       monitor leaves the switch closed and no edge reaches VOUT in
       power-down. The output buffer's tail went from 35 to 25 uA, because
       the step that the closing hold delivers overshot 48.6 LSB at ff_hot
       (doc/notes/buffer_output-overshoot.md).
     - ``glitch`` (own rows glitch_peak and glitch_area) at every corner;
       ``deglitch_hold``; ``buffer_output_slew`` (overshoot); the
       sequencer testbench's switch monitor.
   * - D2
     - AVDD rising over 100 us with EN high at ff_hot: READY 6.05 us before
       VOUT settles; the bias_ok threshold spreads from 2.09 to 2.79 V.
     - serious
     - The detector compares 19/36 of AVDD from a switched rppd divider
       with REFTOP (75 mV of hysteresis from a shorted top unit): rising
       2.706 to 2.710 V and falling 2.631 to 2.636 V over the three corners
       and ten crossings. Below about 1 V its output read a good supply
       just after the core started, at every corner (bias_ok at AVDD 0.70
       to 0.93 V on the bias block alone); a low-supply guard (XMK1 to
       XMK4) now holds bias_ok low until AVDD is 1.33 to 1.68 V, and
       bias_ok first rises at 2.748 to 2.760 V on the 100 us ramp. On the
       whole circuit READY rises at AVDD 2.824, 2.816 and 2.832 V, 389,
       196 and 497 ns after VOUT settled, at tt, ss_cold and ff_hot.
     - ``bias_detector`` and ``bias_ramp`` (``make bias``, ``make
       crossings``); ``ramp``, ``ramp_sag``, ``ramp_reftop`` and
       ``avdd_holdout`` at tt, ss_cold and ff_hot (``make avdd_ramp``,
       runs/avdd_ramp.txt).
   * - D3
     - fine_core as drawn: followers sense their output at the far end of
       the trunk that carries 80 uA; n0 and n32 sit 4.4 mV low in an RC
       extraction.
     - serious
     - Each follower's feedback gates take their own wire (inn) from the
       top of the string's end bar, where no current flows; the output
       stage's feed lands at its bottom, and XM9 and XM5 are strapped on
       2 um Metal5 next to each other, so the 80 uA stays off the trunk.
       With wire resistances n0 and n32 sit 0.229, 0.154 and 0.429 mV from
       their inputs at tt, ss_cold and ff_hot, 0.04 to 0.08 mV more than
       with capacitance only; the rest is the follower's own offset (0.347
       mV at ff_hot on the schematic). The 0.3 mV aim is missed at ff_hot
       and stays open (signoff/pending, core_sense:ff_hot).
     - ``core_sense`` and ``linearity`` in runs/fine_core_rc.toml
       (fine_core extracted with its wire resistances), recorded in
       runs/linearity_rc.txt; boundary DNL within 0.002 LSB of the
       capacitance-only sweep at every corner.
   * - D4
     - README credits the drawn pair's 32-device split for the INL fall
       from 1.15 to 0.61 LSB.
     - moderate
     - README now says that the INL is set by the buffers' offset sigma
       (0.20 to 0.21 mV) and that the 1000 model draws put the median at
       0.29 LSB and p99 at 0.90 LSB, so both figures are draws of one
       distribution.
     - ``make model_records`` (runs/model.txt).
   * - D5
     - The linearity bench's instance Xcore collides with dac_core's own
       fine_core instance, so the bias nodeset went to a non-existent node.
     - moderate
     - The bench's instance is Xdac, so its nodesets name xdac.xbias.ng,
       xdac.xbias.rs, xdac.n0 and xdac.n32; no warning in the run logs at
       tt, ss_cold and ff_hot, and the same INL (0.050, 0.026 and 0.247
       LSB).
     - ``linearity`` run logs.
   * - D6
     - Linearity drives the trees from behavioural sources; stability drives
       gates with no source impedance.
     - moderate
     - The stability bench drives every gate through 1 kOhm: phase
       margins (even, odd, output) 91.9, 91.9, 77.5 deg at tt and 84.9,
       84.9, 73.6 deg at ff_hot. A linearity sweep through the macro's
       own level shifters and DVDD monitor found no operating point at tt.
       With the monitor's hold output as a static level through 1 kOhm and
       the ten real shifters driving the trees, the sweep converges at
       every corner and agrees with the CI sweep within 0.0011 LSB in INL,
       DNL and smallest step, but takes 20 to 100 times as long, so the 60
       CI samples still drive the trees through 100 Ohm from AVDD-level
       sources (signoff/pending, linearity_shifters).
     - ``linearity``, ``stability`` at every corner; ``make
       linearity_shifters`` (runs/linearity_shifters.txt).
   * - D7
     - SFDR is the nominal model only; model_settle is checked only on the
       fitted full-scale step.
     - moderate
     - The SFDR row and the README name it as the nominal model's; the
       1000 model draws give the spread (lowest of 20 mismatch draws
       75.0 dB, runs/model.txt). The model now has the deglitch hold's
       switch (a track input), and its bench also compares four small
       steps on which nothing was fitted (511 to 512 and 31 to 32, both
       ways) with the whole circuit at the same corner: the worst step
       differs by 6.8, 4.1 and 6.2 % at tt, ss_cold and ff_hot, and the
       full-scale step by 2.1, 1.8 and 8.7 % (CI run of 7ecb573). No row
       judges the small steps.
     - ``model`` at every corner.
   * - D8
     - Wake at ss_cold 2.65 us, 1.8 us of it the fixed buffer window while
       each buffer's pb node is slewed by 4.1 uA.
     - minor
     - No fix in this round; the margin work takes it. The new AVDD
       detector moved bias_ok later, so wake now reads 2.85, 2.90 and 2.85 us at tt, ss_cold and ff_hot
       (CI run of 7ecb573).
     - ``top`` (wake) at every corner.
   * - D9
     - Active current 545 uA at tt; bias copies run at VDS 2.2 V against
       0.67 V on their diode.
     - minor
     - No fix in this round; the margin work takes it. The output buffer's
       tail cut (D1) saves 8 uA and the new detector adds about 13 uA:
       547.6 uA at tt (CI run of 7ecb573).
     - ``top`` (active_current).
   * - D10
     - Power-down 152 nA at ff_hot from tree PMOS wells and pair
       junctions; the coarse string draws 128 uA from the references in
       power-down.
     - minor
     - No fix in this round; the margin work takes it. The matched
       shifters leak 1.87 nA each with DVDD absent (0.64 nA before), so
       power-down reads 170.1 nA at ff_hot (CI run of 7ecb573).
     - ``powerdown`` at ff_hot.
   * - D11
     - Interstage cascode bias vcn from a long diode that does not track
       the load stack.
     - minor
     - No fix in this round; the margin work takes it (a replica of the
       load stack).
     - ``buffer_interstage_dc`` (A0) at every corner and crossing.
   * - D12
     - Nominal INL 0.27 LSB at sf_hot against 0.02 to 0.04 LSB cold; cause
       not confirmed.
     - minor
     - No fix in this round; the margin work records the leakage path.
     - ``make crossings`` (linearity at sf_hot).
   * - D13
     - fine_core: channel tracks in alphabetical order, 0.3 um rails with
       single vias, no guard rings, 39 % of the box empty.
     - minor
     - The pair channel now reads avdd, n1, inp, inn, dm, tail, so inp
       and inn lie side by side with each drain beside its own gate; the
       output stage is strapped on 2 um Metal5 with doubled vias (see D3).
       The other channels stay alphabetical, the rails keep single vias,
       there are no guard rings and the box is 141,216 um2; the compact
       core of the margin work takes them.
     - signoff/fine_core.toml (DRC, LVS, core_settle).
   * - D14
     - The pending row for the output buffer's offset said "near" the 5 mV
       aim while its own figures give 5.8 and 6.4 mV.
     - minor
     - The row now states the miss with both figures.
     - signoff/pending.
   * - D15
     - The interstage buffer's rising full step dips by about 370 mV after
       it first arrives; two notes disagree on it.
     - moderate
     - No fix in this round; the margin work redesigns the rising
       response and makes the notes agree.
     - ``buffer_interstage_slew`` at every corner.
   * - E1
     - A lower interstage offset from more load area brings the mirror pole
       near 1 MHz and slow settling.
     - serious
     - No offset target in this round; the margin work keeps the offset
       from growing with its current cut and prints the mirror pole.
     - ``buffer_interstage_dc`` with mismatch samples.
   * - E2
     - REFTOP after AVDD is the ordinary power-up order; a REFTOP-present
       tap alone lets READY through with VOUT 100 LSB low.
     - moderate
     - bias_ok waits for a REFTOP check (REFTOP above 13/35 of AVDD) and a
       slew check that holds it low while REFTOP still rises faster than
       about 20 mV/us. With REFTOP rising over 20 us after AVDD, bias_ok
       rises at REFTOP 1.4212 to 1.4217 V, 2.2 to 4.1 us after the ramp
       ends, and READY follows VOUT by 531, 296 and 681 ns at tt, ss_cold
       and ff_hot.
     - ``ramp_reftop`` at tt, ss_cold and ff_hot (``make avdd_ramp``,
       runs/avdd_ramp.txt); ``bias_detector`` (reftop_present_ratio).
   * - E3
     - The name hold is the DVDD monitor's clear; a thirteenth shifter on it
       would clear every code bit at the first code change. The code
       register loaded on every edge with code_hold low.
     - moderate
     - The switch's signal is trackb (sequencer) and track/trackb (AVDD
       side); the thirteenth shifter is cleared by hold like the others,
       which leaves the switch closed. The code register loads only one
       edge after the switch opens once READY is high.
     - The sequencer testbench's switch monitor (load edge, hold length,
       code change during wake, EN low and DVDD loss during a hold);
       ``glitch``.
   * - E4
     - A REFBOT switch in the string's leg only makes segment 0 wider by
       the switch's drop.
     - moderate
     - No switch in this round; the margin work adds the reference release
       with t0 as its own net.
     - Taken by the margin work.
   * - E5
     - A smaller tail-mirror gate alone brings wake to no less than about
       2.1 us at ss_cold.
     - moderate
     - No fix in this round; the margin work charges pb in the bias window
       or with a bias boost.
     - Taken by the margin work.
   * - W1
     - The datasheet gave the top bench's 316 ns READY margin as a bound
       (196 ns on the AVDD ramp) and no REFTOP steady time before EN.
     - moderate
     - Least recorded margin and 4.1 us steady REFTOP stated.
     - ``top``; ``make avdd_ramp``.
