Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan, and again after the first cut was simulated. The table keeps each finding with its failing case, its severity, the fix, and the run that covers it with the figure that run gave. Unless a row says otherwise, the figures come from the CI run of `bash .ci/run` on commit b76d17f (2026-12-23), which gave the same figures as the run on commit c68d886 for every row that both hold, with the drawn gain stage simulated from its extraction and every other block from its schematic, and with five fixed-seed mismatch samples at each corner for chip_cal. The rows R20 and R23 to R31 take their figures from the CI run on commit 67b4426, which adds the rejection loop, with dcr simulated from its schematic. That run moved some earlier figures slightly (noise 5.67 pA/rtHz and bandwidth 2.17 GHz at ss_hot, the worst MOS in chip_cal 1.299 V), and the datasheet holds them all.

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

   * - R17
     - Serious
     - ss_hot and ss_cold: vgp settles through 10 kohm and 8.2 pF (97 to 116 ns) and the DAC's gate line in about 70 ns, so with reset released early the first decision is taken on a drifting output
     - The vgp filter resistor cut to 1 kohm (about 10 ns, its noise pole near 20 MHz) and the DAC gate line's to 2 kohm (about 5 ns). chip_cal releases reset and starts its clock at the end of the 100 ns supply ramp, and takes the untrimmed offset from 130 to 170 ns after release, once settled and before the first decision
     - chip_cal at every corner with five mismatch samples, reset released at the end of the ramp; noise at ss_hot
     - signoff sim chip_cal at ss_hot on two mismatch samples (2026-12-23, extracted core): final offset 0.48 and 2.77 mV, codes 30 and 31, latch fires 6, worst MOS 1.158 V; at ss_cold on two samples 0.19 and 2.27 mV, tt 1.47 mV and ff_cold 0.74 mV, run while the DAC gate line briefly had 2 kohm. In a run of ss_hot sample 1 to 300 ns, vgp is within 1 mV of its diode at the first decision (293 ns), vnb within 2.4 mV of the reference diode and the DAC gate line within 16 mV of vnb, and the output still drifts by 1.4 mV between 230 and 290 ns. The trim takes that drift out in its later bits, so R17 was closed for vgp and open for vnb and the DAC gate line. vnb's filter then fell from 2 kohm to 500 ohm (see the failure log), and the CI run holds the trim rows with it
   * - R18
     - Serious
     - ss_cold: Mp had 19 mV between its source-drain and saturation voltages in the dark at mid-code, -3 mV at DAC code 0
     - Mp and its bias diode go from 5/0.3 um to 6/0.2 um fingers at the same current, which lowers Mp's saturation voltage by 65 mV at ss_cold
     - the bench headroom at every corner (dark at DAC codes 0 and 63 with the loop running, and 0.5 mA of light at mid-code), project row headroom of 50 mV or more over Mp, every tail and every sink, dcr's included
     - headroom (signoff sim at each corner, extracted core, 2026-12-23): least margin 75.7 mV at tt, 60.6 mV at ss_hot (post-amplifier tail, code 63), 58.3 mV at ss_cold (Mpr, code 0), 82.0 mV at ff_cold. Mp at ss_cold has 62.5, 77.9 and 102 mV at code 0, under light at mid-code and at code 63, against -3.4, 13.6 and 37.6 mV before. The ac and loop rows moved little (bandwidth at ss_hot and 600 fF 2.18 GHz, phase margin at least 59.5 deg at ff_cold, pm_coil 69.1 deg at ss_cold, noise 5.80 pA/rtHz at ss_hot), dcr_offset fell to 2.67 mV and rssi_err to 4.0 percent at ss_hot
   * - R19
     - Serious
     - ss_hot: the post-amplifier's tail 48 mV into triode at DAC code 63; ss_cold: the comparator's tail 15 mV into triode. The same bench found the rejection loop's reference sink, integrator output, follower and Mdc or its cascode in triode at one corner or another
     - A new gate line vnt from the bias block, six times the reference's W/L at the same current, feeds both tails (480 and 100 um, 0.5 um long, 5 um fingers; the comparator's sized for its former 340 uA at ss_hot, where its pair's base-collector voltage is tightest). In dcr the mirrors, the integrator's outputs and the Mdn references run at a quarter of their overdrive, and Mdc's cascode gate sits one PMOS VSG below vdda instead of one NMOS VGS above vss, so it tracks Mdc's own corner
     - as R18
     - as R18
   * - R20
     - Serious
     - tt, 0 to 20 uA: the eye sits at +2.2 to +32.6 mV, so a decision at 0 V reads every bit as '1'
     - The rejection loop dcr, with eye figures about 0 V beside the threshold-free ones
     - chip_bright at every corner, PRBS7 of 0 to 20 uA and 0 to 200 uA, loop settled from the operating point; rows eye_height_0v and eye_width_0v
     - 29.0 mV and 0.987 UI at worst for 0 to 20 uA (ss_hot), 110.8 mV and 0.947 UI at worst for 0 to 200 uA (ss_hot and ss_cold)
   * - R21
     - Serious
     - the extraction is of capacitance only, and the core's single cuts, 0.4 um tracks and single emitter stub added about 4.3 ohm to the main stage's emitters. Extracted with resistance, the bandwidth at ss_hot and 600 fF fell from 2.25 to 1.98 GHz, and to 1.78 GHz with the emitter network
     - The core is redrawn on the cut grid: via arrays on every terminal, each PMOS strip on its own M2 with a via column (sources up, drains down toward the stage), the emitters on an M3 and M4 rail tapped at every unit onto an M5 plane that carries vss, npn dummies at both ends of the row, out and outr joined down the middle on wide M5 with a vss strap between them, vss shields between main and replica tracks in every channel, resistor heads on pads that take via arrays, and the dummy photodiode's plate reached on TopMetal1. The sign-off keeps its capacitance-only extraction
     - make resistance-record: ac and loop at ss_hot and ss_cold, 600 fF and 1.2 pF, with the capacitance-only extraction, with resistance, and with resistance and the npn wiring counted on the drawing (doc/resistance_record.rst, its commit named there)
     - with the gain stage alone drawn (record on commit 2fc24f6 with its drawing uncommitted), bandwidth at most 3.4 percent and loop gain at most 3.0 percent lower with resistance and the npn wiring (ss_cold, 1.2 pF). With the comparator and the DAC drawn too (record on commit 46d7788), loop gain stays within 3.0 percent, but bandwidth falls 5.18 to 6.43 percent at three of the four points (worst ss_cold, 600 fF), and with the post-amplifier and output stage drawn as well (record on commit c5f7256) 4.85 to 7.11 percent, so R21 stays open for the resistance of the other drawn blocks on the signal path; hand-counted wiring of the main stage 0.37 ohm in the emitters, 0.99 ohm in the bases and 0.71 ohm in the collectors. The wider wiring costs capacitance: the capacitance-only bandwidth at ss_hot and 600 fF is 2.07 GHz against 2.18 GHz with the old drawing (signoff sim ac at ss_hot), and the core grows from 6521 to 13642 um2
   * - R22
     - Minor
     - the stress scan passed with its bulk pairs left out, with the ramp zeroed and with the first npn kept; an eye record cut short still gave an eye; ringing of 30 mV about 1.5 mV read as 1.5 mV
     - Test decks with a well on its own net, a peak at 50 ns and two npn each worst in turn; the stress scan fails unless the record starts within 1 ps of 0; the eye fails unless the record reaches its planned end; the final offset is the window's largest magnitude; cal_time is taken from rst_n, the latch firings are counted between release and done, and firings outside the trim are a figure of their own with a project row of none
     - pytest, each slip made in a temporary copy of the measurement code (outside the project)
     - every slip failed at least one test, and the real code passed the whole suite
   * - R23
     - Minor
     - the analog top exposes fb, inr and fbr, so every deck must close the loops itself
     - Product top saccade_rx with the specified ports and rssi, holding the logic as sar_cal_cosim (d_cosim, or the held stand-in benches/logic_held.spice)
     - every whole-circuit bench instantiates saccade_rx; loop and dcr_loop instantiate tia_analog to reach their breaks, and core, cmp_offset and the model's block decks instantiate blocks
     - read from the decks; no figure
   * - R24
     - Minor
     - a response that dips under -3 dB and comes back would read the last fall, an optimistic bandwidth
     - The ac bench and the model's bandwidth take the first fall through -3 dB above 100 MHz, and peaking over the whole sweep
     - pytest of the ac bench's measure lines in ngspice on a test curve with a dip, and of the model's bandwidth on curves that dip and return; signoff sim ac at tt before and after
     - the dip is read at its first fall; every landed curve falls through -3 dB once above 100 MHz, so the figures do not move
   * - R25
     - Minor
     - the 20 chip_cal samples took 252 of 330 minutes of simulation in a clean-clone CI run
     - chip_cal and chip_cal_light leave the step to the truncation-error control up to 200 ps (50 ps before), save no device-internal nodes and factor with KLU. The print step stays at 10 ps, so the record starts near 0 s as the stress scan requires
     - the same generated netlists run with the old and the new control block, at tt, ss_hot samples 1 and 2, and chip_cal_light at ss_hot; the CI run's CPU time per bench in the README
     - code and latch firings identical, offsets within 0.5 uV, stress within 0.23 mV for the worst items; 27 percent fewer Newton iterations, CPU 6.2 to 4.2 minutes at tt and 6.8 to 4.3 at ss_hot, memory 2.6 to 0.65 GB. A step ceiling of 1 ns read the ramp's stress 0.19 mV low and was not taken
   * - R26
     - Serious
     - 1 mA drawn with the loop held: out1 reaches 1.51 to 1.58 V and iin falls below ground
     - An npn follower on iin with its base at 0.82 of vdda, and a sense PMOS against the replica's output driving an npn sink on out1
     - chip_cal_light (0.5 mA from the start of the ramp) at ff_cold and ss_hot, chip_bright at every corner; rows mos_stress_light, npn_stress_light, mos_stress_bright, npn_stress_bright
     - chip_cal_light 1.315 V on a MOS (the latch input at the end of the ramp, see Open findings) and 1.443 V on Q1 at ff_cold; chip_bright 1.251 V and 1.358 V at ff_cold. The records with 1 mA are not built yet
   * - R27
     - Serious
     - an integrator that holds Mdc off near vdda puts 1.35 to 1.58 V on the NMOS that pull it down
     - Only PMOS devices touch Mdc's gate. The integrator sits in the 1.2 V domain, and a PMOS follower in its own well, returning to vss through a diode, lifts it to the gate. The hold parks the integrator at a replica's hold point through a PMOS switch
     - the stress scan of chip_cal, chip_cal_light and chip_bright covers every dcr device
     - chip_cal 1.299 V at worst over 20 samples (ff_cold sample 1, not a dcr device). The worst dcr MOS is the hold switch at 1.271 V in chip_cal at ff_cold sample 1 and the cascode of Mdc at 1.278 V in chip_cal_light at ff_cold (read from those runs' waveforms)
   * - R28
     - Serious
     - in the dark the 1:10 copy holds 1.42 to 1.58 V with rssi at 0 V
     - A PMOS cascode with its gate at the cascode bias, in its own well on its source
     - chip_cal (rssi into 5 kohm in the dark) and the rssi bench
     - not a worst device in any run; rssi_err 9.39 percent at worst over five samples at ss_hot. The operating point with rssi shorted was not run
   * - R29
     - Serious
     - a trim under light pins the code at an end, and a source-only loop cannot lift the output when the light falls
     - Mdn, which sinks 32 times the shortfall of the follower's current once Mdc is off
     - dcr_range, DAC at codes 0 and 63 in the dark with the loop running, row dcr_offset; the planted fault of swapped error amplifier inputs
     - 4.15 mV at worst (ss_hot, code 0); with the inputs swapped, 55 to 59 mV and the fault is caught
   * - R30
     - Serious
     - the residual offset alone costs 0.68 uA of photocurrent per mV at ss_hot
     - rssi held to 10 percent, or 0.2 uA of rssi, whichever is larger
     - rssi bench, trim by operating points in the dark as the logic decides, then 10 uA to 0.5 mA, five samples at ss_hot, row rssi_err
     - 1.17 to 9.39 percent over the five samples, the worst at 10 uA. The trim in this bench has no comparator offset
   * - R31
     - Serious
     - the datasheet told the user to put the photodiode's anode on iin
     - The cathode on iin, with the current drawn out of iin, in the README and the datasheet
     - the port tables read against the benches' photodiode sources, which draw current out of iin
     - read; no figure
   * - R32
     - Minor
     - reset held under 0.5 mA, ss_cold: sense PMOS off, 1.38 V across it
     - Sense gate a matched VSG below outr, plus 0.2 V; input clamp tracks the ramp
     - reset_light rows, every corner, both supply ends
     - Q1 1.421 V at worst (CI run on commit 4cdb9a9)
   * - R33
     - Serious
     - ff, 85 C: trim before the hold point settled, 13.3 mV; 1.332 V on a bias PMOS
     - Datasheet: ramp at least 200 ns, rst_n 1 us after
     - \*_ramp rows, ff_cold at 85 C
     - 1.06 mV, 1.306 V (CI run on commit 3ba4f63)

Open findings
-------------

R1, R2 and R13 close with 13 mV to spare. When the comparator preamp moved its loads to vdda, vddl lost about 200 uA and sat only 33 mV below vddd at ff_cold, so each firing lifted the StrongARM's outputs to 1.3395 V. The rail's shunt now carries 400 uA, the drop is back at 65 mV at ff_cold, and the worst device of chip_cal at ff_cold is at 1.3068 V. Each firing still lifts the latch outputs about 55 mV above vddl.

R1 is also open at start-up. In chip_cal at ff_cold in the CI run on commit c68d886 (all five samples, read from their waveforms), one latch input peaks at 1.280 to 1.290 V near 104 ns, while the level-shift sinks are still starved by the bias ramp. This is under the 1.32 V stress limit and the latch is not clocked then, but it is above the 1.26 V ceiling that R1 sets. After 150 ns neither input exceeds 1.122 V.

R1's start-up excursion is larger under light. In chip_cal_light at ff_cold, with 0.5 mA from the start of the ramp, the outputs are steered fully and a latch input reaches 1.315 V at 111 ns, 5 mV under the stress limit (and above R1's 1.26 V ceiling), while the level-shift sinks are still starved by the bias ramp.

The rejection loop's offset figures had little margin in the CI run on commit 67b4426, dcr_offset 4.15 mV at ss_hot against 5 mV and rssi_err 9.39 percent against 10 percent. With the error amplifier's mirrors and outputs at lower overdrive (R19) they fell to 2.67 mV and 4.0 percent at ss_hot (signoff sim, five samples for rssi).

R17 is open for the DAC's gate line. It settles over about 50 ns after the supply ramp, behind its 20 kohm, and in the run described in R17's row the output still drifted by about 1.4 mV in the last 60 ns before the first decision at ss_hot. That run had the bias line vnb behind 2 kohm, which also settled over about 40 ns; its filter is now 500 ohm, and the drift with it was not measured again. A faster DAC gate line pumped the MSB group's common source during the ramp (see the failure log), so the line keeps its 20 kohm. The trim's later bits take the drift out, and the offset row holds.

R26's clamps fall short in the long records of bright light, which run outside CI (make bright-eye, bright-steps and bright-powerup, their pages naming their commits). They ran before the last changes of this revision (the collector clamp's faster sense node, the 500 ohm bias line and the DAC's common-source clamps), so they show the design as it stood at those commits and have not been repeated. In the 0 to 1 mA eye the eye about 0 V opens 71 to 76 mV at tt, ss_hot and ff_cold but is shut at ss_cold, and the collector clamp's sense PMOS sees 1.39 to 1.51 V at the first bit. After light steps on from the dark, only the 0 to 200 uA step at tt opens its eye within the 1.3 us record (after 1.02 us), and every step overstresses a MOS device (1.32 to 1.53 V) before the loop has caught up. Powered up under 1 mA, iin falls to 0.07 to 0.26 V and out1 reaches 1.49 V at ff_cold. The rows under light hold at 0.5 mA held from the ramp and at 0 to 200 uA with the loop settled. A light step, and anything beyond 0.5 mA of average light, is outside what the rows cover, and the datasheet says so.

R12 closed by a solver option, not by the budget. chip_eye at ss_hot spent its time in Sparse's matrix ordering (83k fill-ins against 22k at tt), not in time steps. Factored with KLU it takes 3 min 9 s.

R15 leaves one shortfall. The coil's own share is large at 600 fF (17 percent of the bandwidth at tt) but small at 1.2 pF and ss_hot (3 percent), where the input pole dominates. The plain resistive load of the record is sized for the enhanced stage's collector current, and with the longer Rf that matches the transimpedance it settles 6.7 percent lower in current.
