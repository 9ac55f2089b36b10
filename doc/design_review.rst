Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan, and again after the first cut was simulated. The table keeps each finding with its failing case, its severity, the fix, and the run that covers it with the figure that run gave. Unless a row says otherwise, the figures come from the CI run of `bash .ci/run` on commit b76d17f (2026-12-23), which gave the same figures as the run on commit c68d886 for every row that both hold, with the drawn gain stage simulated from its extraction and every other block from its schematic, and with five fixed-seed mismatch samples at each corner for chip_cal.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 25 30

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Run
     - Figure
   * - R1
     - Serious
     - ff_cold: preamp loads on vdda would lift the latch's NMOS gates to 1.58 V
     - Collectors on vdda, then an rppd level shift with mirrored sinks, sized by calculation for 1.23 V on the idle latch input with the pair fully steered at ff_cold (not simulated separately)
     - chip_cal mos_vmax_v at ff_cold
     - 1.3068 V at ff_cold sample 1, after the vddl shunt was raised to 400 uA
   * - R2
     - Serious
     - ff_cold: 1.2 V devices on vddd at 1.32 V are kicked past the limit by every edge
     - Every 1.2 V device on vddl, 66 to 73 mV below vddd
     - chip_cal mos_vmax_v at ff_cold
     - as R1; 1.2055 V at tt, 1.1454 V at ss_hot, 1.1890 V at ss_cold
   * - R3
     - Serious
     - ff_cold ramp: a comparator follower reaches 1.37 V source to drain
     - Follower drains return through a diode-connected NMOS
     - chip_cal mos_vmax_v at ff_cold, from the ramp
     - not printed separately; the worst MOS at ff_cold is the latch (R1)
   * - R4
     - Serious
     - ss_hot: postamp base current through an 8 kohm low-pass uses up the DAC range
     - ref_lpf of 900 ohm and 16.4 pF, four units a side, range from mean plus five sigma
     - chip_cal code and offset_pretrim_mv at ss_hot
     - codes 24 to 31 at ss_hot, offset before trim 6.8 to 11.3 mV at ss_hot
   * - R5
     - Serious
     - tt and ff_cold: loop gain set by the PMOS ro, coil takes the phase margin
     - Rd across the PMOS, coil of 1.5 nH, resized under R15
     - loop pm_deg and loop_gain, ac peaking_db at ff_cold
     - 59.7 deg at ff_cold and 600 fF, loop gain 39.2, peaking 0.095 dB (after R15)
   * - R6
     - Serious
     - every corner: the replica loop has no input capacitance, 19 to 25 degrees
     - Dummy photodiode of 1.2 pF through 10 ohm on inr
     - loop pm_replica_deg
     - 82.4 deg at ff_cold, 88.5 deg at ss_hot
   * - R7
     - Serious
     - ss_hot: 16 units a side give 3.3 mV of comparator offset at three sigma
     - 192 units a side, followers of 392 um2
     - cmp_offset offset_mv, 3 sigma of 20 samples at ss_hot
     - 1.67 mV at 3 sigma of 20 samples at ss_hot
   * - R8
     - Minor
     - noise table left out the bond, output stage and coil
     - Budget corrected to 5.6 pA/rtHz
     - noise in_pa, rppd noise checked in every run
     - 5.50 pA/rtHz at ss_hot and 600 fF
   * - R9
     - Minor
     - ss_cold: postamp tail below 0.2 V
     - Postamp at a third of Q1's current density
     - operating point of chip_eye at ss_cold (not printed as a figure)
     - not printed; no run here shows the tail voltage
   * - R10
     - Minor
     - wcs at 85 C: 8 settling cycles are only 3.3 time constants
     - Time constant at most 19 ns, 10 settling cycles a bit
     - chip_cal cal_time_us
     - 0.753 us at every corner and sample
   * - R11
     - Minor
     - a plain AND gate fires the latch twice a bit
     - cmp_en moves on the falling edge, gate passes whole pulses
     - chip_cal latch_fires
     - 6 firings in every corner and sample
   * - R12
     - Minor
     - chip_eye CPU time underestimated
     - Budget of 2 to 4 minutes
     - chip_eye at tt, 2 min 40 s on one thread
     - chip_eye at ss_hot factored with KLU finishes in 3 min 9 s on one thread (signoff sim, nominal sample, schematic core, before the load was resized)
   * - R13
     - Serious
     - ff_cold: logic on vddd drives 1.32 V gates, hidden by bridges at vddl
     - Logic on vddl, bridges at vddl's level, clk and rst_n divided by 0.95 and buffered on vddl
     - chip_cal mos_vmax_v at ff_cold; the flow's setup slack at the slow Liberty corner, held to 1.5 ns by the project row setup_slow_vddl
     - 1.3068 V at ff_cold (see R1), no input buffer is the worst device; setup slack 2.248 ns at the slow corner with a 5 percent derate
   * - R14
     - Serious
     - every corner: the comparator pair saturated by 0.27 to 0.54 V
     - Bases lifted only one VSG, collectors on vdda, separate rppd level shift
     - cmp_offset vbc_v at every corner
     - -0.110, -0.042, -0.060 and -0.179 V at tt, ss_hot, ss_cold and ff_cold
   * - R15
     - Serious
     - tt: shorting the coil raised the bandwidth, the loop was single-pole
     - Mp widened to 120 um with its bulk on vdda (gm 11 mS at 2.45 mA), Rd raised to about 1.25 kohm, so the load of about 650 ohm brings the output pole near twice the closed-loop bandwidth and the coil of 2 nH acts as about 17 nH (m near 3). The sp node resonates at 5.3 GHz at tt
     - ac and loop at every corner, 600 fF to 1.2 pF; the project row pm_coil, which holds the phase margin at 600 fF to 75 deg or less so that a load that loses its enhanced inductance fails; the planted fault that leaves out the gate bypass; the resistive-load record
     - bw_1p2 1.41 GHz at worst (ss_cold), phase margin 59.7 deg and peaking 0.095 dB at worst (ff_cold, 600 fF), phase margin at 600 fF 71.3 deg at most (ss_cold). With the gate bypass left out, the phase margin at 600 fF is 76.7 to 85.9 deg and the fault is caught. The resistive-load record (make record, schematic, the run named on its page) gives 3.44 GHz with the enhanced load at tt and 600 fF, 2.93 GHz with the coil shorted and 1.20 GHz with a plain load of equal transimpedance; at ss_hot and 1.2 pF 1.54, 1.49 and 0.55 GHz
   * - R16
     - Serious
     - each DAC group was one device with m, one mismatch draw
     - Every unit its own instance
     - chip_cal with five mismatch samples at every corner; the model's DAC fit (row dac_weights) and the planted fault of a group one unit short
     - final offset 2.65 mV at most, codes 24 to 34 over 20 samples; group weight error 0.016 LSB at most, 1.0 LSB with the fault

Open findings
-------------

R1, R2 and R13 close with 13 mV to spare. When the comparator preamp moved its loads to vdda, vddl lost about 200 uA and sat only 33 mV below vddd at ff_cold, so each firing lifted the StrongARM's outputs to 1.3395 V. The rail's shunt now carries 400 uA, the drop is back at 65 mV at ff_cold, and the worst device of chip_cal at ff_cold is at 1.3068 V. Each firing still lifts the latch outputs about 55 mV above vddl.

R1 is also open at start-up. In chip_cal at ff_cold in the CI run on commit c68d886 (all five samples, read from their waveforms), one latch input peaks at 1.280 to 1.290 V near 104 ns, while the level-shift sinks are still starved by the bias ramp. This is under the 1.32 V stress limit and the latch is not clocked then, but it is above the 1.26 V ceiling that R1 sets. After 150 ns neither input exceeds 1.122 V.

R12 closed by a solver option, not by the budget. chip_eye at ss_hot spent its time in Sparse's matrix ordering (83k fill-ins against 22k at tt), not in time steps. Factored with KLU it takes 3 min 9 s.

R15 leaves one shortfall. The coil's own share is large at 600 fF (17 percent of the bandwidth at tt) but small at 1.2 pF and ss_hot (3 percent), where the input pole dominates. The plain resistive load of the record is sized for the enhanced stage's collector current, and with the longer Rf that matches the transimpedance it settles 6.7 percent lower in current.
