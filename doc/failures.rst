Design failures
===============

Each failure met while bringing up the first cut is listed with its cause and its fix. The figures come from the schematic, in the run named with each.

Gain stage
----------

**The coil did not act.** The first load PMOS (60 um at 1.55 mA) ran with about 0.5 V of overdrive against 0.35 to 0.47 V from source to drain, so it sat near triode with a gm of only 6 mS and an ro of 1 to 2 kohm. With Rd at about 400 ohm the load was about 350 ohm, the coil of 1.5 nH acted as only 3.3 nH, and its zero sat near 17 GHz, far above the output pole. The stage behaved as a single-pole loop (phase margin 84 to 91 degrees) and the stretch bandwidth at 1.2 pF was 0.92 GHz at ss_hot. Mp is now 120 um (gm 11 mS at 2.45 mA) and Rd about 1.25 kohm, so the load is about 650 ohm and a 2 nH coil acts as about 17 nH. The same runs give 1.54 GHz at 1.2 pF at ss_hot and 60 degrees of phase margin at ff_cold with 600 fF (signoff sim, ac and loop, schematic).

**A 3 nH coil resonated too low.** With Ls at 3 nH the bandwidth was higher still, but the sp node, which carries the PMOS's Cgs and source junction, about 0.5 pF, resonated at 4.1 GHz, under the 5 GHz that the plan keeps. The coil is 2 nH, and the resonance is at 5.3 GHz at tt. These resonances come from the ac deck that signoff sim writes, run again in ngspice with a test current into sp (schematic).

**Resistors shorter than the kit allows.** The dummy photodiode's rppd (l=0.35u) and the replica's source resistor (l=0.2u, later 0.27u) were under the kit's least rppd length of 0.5 um. The PCell quietly draws 0.5 um, so the layout would not have matched the schematic. Both now use l=0.5u with widths that keep their resistance (15.7 ohm and 3.5 ohm at tt, from the kit's model at the operating point, schematic).

Comparator latch
----------------

**SR latch stack kicked beyond the rails.** The first StrongARM held its decision in a NAND SR latch. The middle node of each two-transistor stack floated whenever both devices were off, and every clock edge coupled it past vss or vddl, so the stress scan of chip_cal failed on those devices. The SR latch now uses single pull-down set and reset devices against weak keepers, with no series stack. The outputs of the StrongARM are buffered by inverters so that both sides see the same load whatever the held state.

**Precharge charge lifted the latch outputs above vddl.** Wide precharge devices and a fast latch clock left their channel charge on the outputs at each rising clock edge, lifting them past vddl. The precharge devices are now minimum width, the inner nodes are left to charge through the cross-coupled NMOS, and the latch clock edge is slowed by a small capacitor on the driver's input.

Clock and logic interface
-------------------------

**Floating node in the clock gate.** The NAND of the first clock gate left its middle node at about -0.2 V once disabled, 1.35 V across one transistor at tt in chip_cal. The gate is now a transmission gate with a PMOS that holds its output high while disabled, so it has no series stack.

**Edge kicks above vddl.** The 30 ps edges of the d_cosim bridges and the fast edges inside the clock chain lifted the DAC driver outputs by 90 to 125 mV and the clock gate's internal clock by 93 mV above vddl at ff_cold. A small RC in front of each bit driver and small capacitors in the clock chain keep the kick under 45 mV.

**vddl too close to vddd.** The rail dropped only 45 to 52 mV below vddd, short of the 60 to 80 mV that the switching edges need. The rail's rppd was lengthened, and the drop is now 66 to 73 mV over the four corners (operating point, DAC at mid-code).

**vddl drop lost with the preamp's current.** The redesigned preamp draws nothing from vddl, so the rail carried only its 200 uA shunt and sat 33 mV below vddd at ff_cold instead of 66 to 73 mV. Every latch firing lifted both StrongARM outputs about 55 mV above the rail, to 1.3389 V on the cross-coupled NMOS in chip_cal at ff_cold (nominal), and the clock gate's ckd reached 1.3283 V. The shunt now carries 400 uA, which restores the drop that the edges were sized for (65 mV at ff_cold, 74 mV at ss_cold in chip_cal), and the worst MOS over the five ff_cold samples of chip_cal is then the same NMOS at 1.3065 V. The kick itself comes from the precharge devices' channel charge and from the input pair, which draws its channel charge from the inner nodes as the tail turns on. Minimum-width precharge devices and 40 fF on the inner nodes halved it in a bench of the latch and clock gate alone, but then the outputs no longer recovered within a 5 ns precharge under continuous firing, so the latch is unchanged.

**The logic's bridges drove before the supplies ramped.** With the bridges driving their high level from t = 0, a DAC unit sink saw 1.86 V from drain to source at 52 ns in chip_cal at tt, while vdda was still 0.78 V. With the DAC's gate-line filter and the bridges at vddl's level this no longer appears (1.18 V at most in chip_cal at tt). The bridges still drive from t = 0, which a real logic block on vddl would not.

Comparator preamp
-----------------

**Pair saturated at the chip's own common mode.** With the collector loads on vddl, the followers lifted the bases to 1.09 to 1.18 V while the collectors sat at 0.59 to 0.92 V, so the base-collector junctions were forward-biased by 0.27 to 0.54 V. The loads now sit on vdda, the followers lift the bases by one VSG only, and an rppd level shift with a mirrored sink brings the collectors down to the latch. cmp_offset prints the pair's base-collector voltage at the trip point, -0.04 V at ss_hot and -0.18 V at ff_cold in the CI run on commit ac02235.

**Gate kick on the shift resistor.** With only the series rppd in front of it, the StrongARM kicked its gates by about 0.2 V at every clock edge, which would put an idle input near 1.45 V at ff_cold and took more than a clock period to recover. A 2.5 pF bypass across each shift resistor and 2.5 pF at each collector keep the kick near 50 mV under continuous firing.

**Comparator lag from a hold capacitor.** A first fix of 1 pF from each latch input to ground held the kick but made the comparator lag the ramp by about 30 ns, a 1.2 mV offset at nominal that halved when the ramp was slowed. The bypass arrangement above removed most of the lag.

**Tail current set by the finger count.** At the same W and L the tail gave 283, 305 and 351 uA with ng = 6, 4 and 2, and at ng = 4 the gain at ss_hot fell to about 8.1. The tail uses ng = 2, and the gain was checked at each corner.

**Bench bias counted in the offset row.** The cmp_offset row judges the mean plus three sigma, so the lag and step bias of a single slow ramp (a mean near 1 mV) failed it at 3.46 mV. The bench now centres a triangle on each sample's own output offset and averages the rising and falling trips.

**Pair and follower mismatch over budget.** With 96 units a side and 196 um2 followers the sigma was 0.73 to 0.83 mV and the row failed at 2.68 to 2.90 mV. With 192 units a side and 392 um2 followers the CI run on commit ac02235 gives 1.65 mV at three sigma of 20 samples at ss_hot.

Trim DAC
--------

**Groups built with m= shared one mismatch draw.** Each binary group of the DAC was one device with m=, so the simulated steps carried the spread of a single unit. Every unit is now its own instance.

**Range too small.** With separate units the DAC reached only 21 to 24 mV downward at ss_hot against 27.9 mV needed (mean plus five sigma of the untrimmed offset). The units were made a third larger.

**DAC not monotonic at ss_hot.** With the larger units, the one narrow steering device of the MSB group squeezed its sinks to 0.32 V, and the step at mid-code became -0.32 mV. The steering devices now widen with the group.

**Bandwidth fell with the code.** The bandwidth at 600 fF was 2.07, 1.94 and 1.72 GHz at codes 0, 32 and 63 at tt, because signal on the units' shared gate line reached the input through the units' drain charge. A 20 kohm filter on the gate line brings it to 2.07, 2.00 and 1.95 GHz.

Benches
-------

**Unbounded search loops.** The ac and loop benches found the 100 MHz point and the -3 dB and unity crossings with while loops that had no bound, which would run until the bench's time limit if a crossing were missing. They now use measure statements, which fail the run when a crossing is missing.

**Held latch state kicked below vss.** When one side of the SR latch fell at a decision, the keeper's gate-drain capacitance pulled the other, held-low side to -0.07 V, 1.3203 V from the keeper PMOS's gate to its source at ff_cold (chip_cal, ff_cold, nominal). Larger hold capacitors (55 fF) absorb the kick, and the worst device in the same run is then at 1.3012 V.

**chip_eye at ss_hot spent its time factoring.** The run took over 15 minutes at ss_hot against under 3 at tt, with the same number of time points and Newton iterations. Almost all of the extra time went into factoring the matrix, with 82753 fill-ins against 22069 at tt (first 20 ns run alone on one thread). At 85 C the operating point's first Newton pass goes wild, and Sparse orders the matrix during it. The count then swung from 5k to 500k with small changes such as the held state of the decision latch. It stayed near 6k to 20k with the preamp's self-heating turned off or with a looser pivot threshold, so the threshold appears to reject pivots of the 384 self-heated preamp units and eliminate their shared nodes early. The bench now factors with KLU, which orders by the matrix's structure, and chip_eye at ss_hot finishes in 3 min 11 s.

**Shorted dummies failed the noise check.** The noise bench's post script requires every rppd instance to make noise, so that a resistor model without noise cannot pass unseen. The drawn core's dummy segments have both ends on one net and carry no current, and every extracted noise run failed. The check now leaves out instances whose two ends are one node, and it says how many it left out.

Rejection loop
--------------

**The error amplifier's gain left the dark offset near the limit.** The single-stage error amplifier has a DC gain near 100 in weak inversion, and lengthening its mirrors from 8 to 16 um did not raise it (operating points of the amplifier alone, ss_hot, schematic). In the first cut Mdn turned on only once Mu had fully left saturation, so w1 had to travel about 0.25 V from the point where Mdc turns off, and the amplifier's output source ran into triode near the top of that range. The dark offset with the DAC at code 0 reached -7.6 mV at ss_hot. Mdn now mirrors the shortfall 32 times, Mu has 50 mV in its source resistor so that Mdn turns on closer to Mdc, and the amplifier's PMOS output devices are 4/4 um, which keeps them saturated with w1 up to 0.85 V at ss_hot (dcr_range, signoff sim at tt, schematic, 2.5 mV at code 0).

**The loop rang at 0.5 mA.** The first loop had a 5 uA level shift into the 3 pF of Mdc's gates and 8 um long mirrors, which put two poles near 2 MHz against a unity gain of 1.3 to 1.6 MHz at 0.5 mA. Its phase margin was -8 deg at tt and -17 deg at ff_cold, with 17 dB of low-frequency peaking (Tian probe at Mdc's gate, schematic). The level shift now carries 25 uA, the mirrors are shorter, and the integrator is 39 pF, so the margin is at least 70 deg and f_low at most 0.83 MHz at ff_cold (dcr_loop and ac_bright, signoff sim at ff_cold).

**The hold point let Mdc source current.** The hold reference's resistor was first twice its intended value, so w1 was held with Mdc's gate 0.3 V below vdda. Mdc then sourced 20 to 40 uA while the loop was held, the outputs sat 39 to 57 mV low, and the ac bench fell to 59.8 dBohm with 6.3 pA/rtHz at tt (signoff sim, ac and noise at tt). The hold point is now 0.15 V below vdda, where Mdc passes under 0.1 uA and Mu is still saturated, so Mdn stays off too.

**The integrator dragged w1 above vddl during the ramp.** With the whole 39 pF referred to vdda, w1 followed the 100 ns supply ramp up to 1.49 V, which the hold reference could not sink. The amplifier's NMOS output saw 1.489 V from drain to bulk, Mf was cut off so Mdn sank its full current, and the trim ended at code 0 with 53 mV of offset (chip_cal at tt, nominal sample). Half of the integrator is now referred to vss, so w1 follows half of vdda through the ramp, close to its hold point.

**The input clamp's base lagged the ramp.** Biased from a 10 uA chain on vpb, the iin clamp's base was still low while the bias current ramped, and 0.5 to 1 mA of light pulled iin to -0.26 to -0.6 V in the ramp and to 0.17 to 0.31 V afterwards (transient of the analog top under DC light, loop held, schematic). The base now comes from a divider at 0.82 of vdda with a capacitor, so it follows the ramp, and iin stays near 0.3 V or more with 1 mA drawn after the ramp.

**The cascode gate lagged the ramp.** The bias of Mdc's cascode was bypassed to vss and charged by 5 uA, so at the end of the 100 ns ramp it was still near 0.1 V. The PMOS that feeds it saw 1.383 V from source to drain at tt and 1.464 V at ff_cold under light (chip_cal and chip_cal_light, nominal sample). The bypass now goes to vdda, so the node rides up with the ramp and its diode pulls it down, and the worst dcr device in chip_cal_light at ff_cold is the cascode at 1.278 V.

**The loop bench lost its operating point at ss_hot.** With the rejection loop in place, every loop run at ss_hot failed its operating point (timestep too small after gmin and source stepping) and spent up to 9 minutes on it, in the CI run on commit c86e90a. That bench still drove the DAC by its own sources at vddd - 0.1 V. Held by the same stand-in as the other benches, at the bridges' level, the operating point converges at every corner and capacitance (signoff sim, loop at the four corners).

**The sink missed the DAC's range with the supplies crossed.** Mdn's drive comes from w1, which swings only up to vddl. With vdda at 1.58 V and vddd at 1.08 V, in the dark with the DAC at code 0, the output stayed 12.3 mV (ss_cold) to 42.6 mV (ff_cold) low (dcr_range by signoff sim at the four corners with those supplies, commit 6972f34, drawn blocks extracted and dcr from its schematic). The datasheet had said that the sink covers the DAC's range; it now says so only for vdda and vddd at the same end of their ranges. With vdda at 1.42 V and vddd at 1.32 V it held, 4.23 mV at worst (ss_cold). The circuit is unchanged.

**rssi read the held source's leakage on fast, hot silicon.** At the hold point Mdc's gate sits 0.15 V below vdda. At ff and 85 C Mdc passes current there, the trim absorbs it, and the running loop keeps it. rssi then carried 0.43 to 0.86 uA in the dark (drawn blocks extracted and dcr from its schematic in every run of this note; rssi bench by signoff sim at ff_cold with 85 C, vdda at 1.42 V, 1.58 V, and 1.58 V with vddd at 1.08 V, nominal devices), and 0.62 to 0.67 uA while cal_done was low (chip_cal_ramp's deck with a 1 us ramp, samples 1 and 5). Its error at 10 uA of light was 13.7, 23.2 and 34.6 percent in those three runs. With the supplies crossed at tt it was 15.0 percent high (85 C, vdda 1.58 V, vddd 1.08 V) and 11.0 percent low (0 C, vdda 1.42 V, vddd 1.32 V). At the four corners the dark current was at most 0.054 uA (nominal devices) and the error at most 8.92 percent over five samples (ss_cold, sample 1; tt's fourth sample, whose operating points took 24 minutes, was rerun in ngspice on signoff's deck). The datasheet had said that rssi carries no current in the dark or while cal_done is low, and gave a tenth of the light with no condition; it now gives these cases. The circuit is unchanged.

Headroom and start-up
---------------------

**The first tail mirror carried a third too much.** The new low-overdrive gate line vnt was first mirrored into the post-amplifier's tail with 15 um fingers against the reference's 5 um, both 0.5 um long. The tail carried 2.04 mA instead of 1.5 mA, and the comparator's 474 uA instead of 340 uA, which raised the transimpedance at tt by 2.4 dB (headroom bench operating point at ss_cold, and signoff sim ac at tt, schematic). Every device on vnt now has 5 um fingers, and the tails carry 1.49 mA and 335 uA.

**The first PMOS cascode reference missed in both directions.** A 1/0.7 um diode put Mdc's cascode gate so high that Mdc had 30 mV across it at ss_cold under 0.5 mA, and a 0.5/2 um diode put it so low that the cascode fell into triode at every corner (headroom bench at the four corners, schematic). The margins moved by the same amount at every corner, which showed that the reference tracked the right way and only its overdrive was wrong. A 1/2 um diode gives both devices at least 68 mV.

**The cascode reference rose with the ramp.** Bypassed to vdda, the new PMOS-referenced cascode gate rose with the supply ramp faster than its 10 uA sink could pull it down. The rssi copy's cascode, whose drain sits at rssi's 0 V in the dark, then saw 1.3497 V from source to drain at 114 ns (chip_cal at tt, nominal sample). The bypass now goes to vss, so the PMOS diode charges the node through the ramp and never lifts it above its own level.

**A faster DAC gate line pumped the MSB's common source.** To settle the DAC's gate line within the trim logic's wait, its filter resistor was cut from 20 to 2 kohm. In chip_cal at ss_hot (mismatch sample 1) the MSB group's common source then rose to 1.3249 V at 61 ns, while vdda was only 0.86 V. The 32 units' channels formed during the ramp while both steering devices were still off, and their charge came from that floating node. The same run to 120 ns with the old 20 kohm peaks at 0.85 V, and with 6.8 kohm at 1.13 V, so the line keeps its 20 kohm and settles over the 190 ns before the first decision.

**The bias line lagged the ramp, and the stronger load lifted out1 under light.** With Mp's lower saturation voltage, out1 under 0.5 mA of light rose further before the collector clamp took over, and Q1 saw 1.506 V at ff_cold (chip_cal_light, nominal sample). The clamp's sense node charged through 100 kohm into 0.6 pF, so its capacitor is now a quarter of that, and Q1 sees 1.45 V. In the same run a level-shift sink of the comparator saw 1.336 V at 108 ns, because vnb settled over about 40 ns behind its 2 kohm filter and left the sinks starved. The filter is now 500 ohm.

**A faster bias line pumped the DAC's common sources under light.** With vnb settling faster, the DAC units' channels formed during the ramp while both steering devices of a group were off, and the group's floating common source reached 1.31 V while iin sat below 0 V, 1.361 V across a steering device at ss_hot (chip_cal_light, nominal sample). Each group's common source now has an NMOS diode to ir, which is off in operation.

**The collector clamp stayed off at slow, cold.** The clamp's sense PMOS had its gate on outr, so it drew current only once out1 rose a PMOS threshold above its dark level. At ss_cold that threshold exceeded the 0.32 V that out1 can rise before the load runs out of headroom at 1.42 V, so with reset held under 0.5 mA the sense PMOS stayed off and held 1.380 V from out1 to its drain. With vdda at 1.58 V it turned on, but too weakly for the npn, and Q1 saw 1.549 V (reset_light at ss_cold and at 1.58 V with vddd at 1.32 V, schematic dcr with the drawn blocks extracted, commit 9d205b5). The gate now sits one VSG of a matched PMOS copy below outr, raised by 0.20 to 0.25 V across an rppd that carries the copy's 2.5 uA, so the threshold follows the PMOS corner. Both devices are 0.5 um long, since at 0.13 um the copy fell into triode at ff and the threshold moved with it. Held in reset under 0.5 mA, Q1 now sees 1.421 V at worst (ss_cold, vdda 1.58 V) and no MOS more than 1.251 V (CI run on commit 4cdb9a9).

**The input clamp lagged a fast ramp at ss_cold.** Once the collector clamp held out1 down, chip_cal_light at ss_cold showed the next limit: the input clamp's base, a resistive divider with its capacitor to vss, trailed the 100 ns ramp, iin sat at 0.06 V near its end, and Mdc's cascode saw 1.343 V from drain to well at 99.5 ns. The same 1.343 V was there before the collector clamp was changed, hidden behind the sense PMOS's 1.38 V (chip_cal_light's deck cut at 200 ns, ss_cold, both versions). A second capacitor from the base to vdda now divides as the resistors do, so the base tracks the ramp, and the worst MOS in chip_cal_light at ss_cold is 1.177 V (signoff sim on commit cc04dd3, nominal sample).

**The trim decided before the hold point settled on fast, hot silicon.** The datasheet let rst_n go at the end of the supply ramp and named chip_cal's 100 ns ramp. At ff with 85 C and ff_cold's supplies (1.58 V, 1.32 V), mismatch sample 5, that ramp put 1.332 V on the bias block's xmp3 (vdda to vnt) at its end, and the trim ended on code 48 with 13.3 mV. While cal_done is low the hold reference pulls w1's 39 pF from half of vdda up to the hold point through a diode and a small switch, which takes about 0.5 us after the ramp, whatever its length. Until then Mdc's gate sits low, Mdc passes current into iin, and the output drifted from -48 mV to +14 mV across the six decisions. A 1 us ramp cleared the stress (1.306 V) but not the drift: the five samples ended on codes 32 to 40 with up to 5.74 mV. A 3 us ramp gave 0.77 mV in sample 5. With rst_n released 0.5 us or 1 us after a 1 us ramp, sample 5 ended on code 33 with 0.60 and 1.09 mV, and a 200 ns ramp kept the stress at 1.304 V (sample 1, run to 400 ns). The datasheet now asks for a ramp of at least 200 ns and the release at least 1 us after the supplies are final; chip_cal_ramp holds that case (ngspice on signoff's chip_cal_ramp decks with the ramp and release edited, commit 6972f34's circuits, and signoff sim of the new rows, all with the drawn blocks extracted and dcr from its schematic). The hold point itself is unchanged.

**chip_bright lost its operating point at ff_cold.** With the DAC's common-source clamps and the faster bias line, the operating point of chip_bright at ff_cold under 0 to 200 uA failed dynamic and true gmin stepping and source stepping with KLU, in the CI run on commit e613161. A shunt of 1e12 ohm on every node (ngspice's rshunt, under 2 pA a node) lets it converge, and the run gives the same eye and stress figures as before the clamps (106.6 mV about 0 V, 1.263 V, signoff sim at ff_cold).

In the CI run on commit cc59d8d the shunt of 1e12 ohm moved the failure to ss_hot under 200 uA. Operating points alone of all eight runs with KLU converged with 1e13 ohm, while 1e11 and 1e14 failed at ss_hot, so the convergence is fragile and the shunt is now 1e13 ohm.

Sign-off runs
-------------

**The whole CI ran out of disk.** The trim and bright benches saved every node of the product top, and chip_bright every model's inner nodes too, to a record the post read once and left behind: 205 MB for each of the 20 chip_cal runs and 768 MB for each of the 8 chip_bright runs, about 10 GB in all with chip_cal_light. The whole CI run on commit c37d950 stopped with no space left on the device after 906 s. chip_bright now saves no inner nodes (285 MB, the same figures at tt), and each post removes its record once measured, so only the records of runs in progress are on disk (signoff sim, chip_bright and chip_cal at tt). chip_cal keeps the nine vectors of its trim plot in a small record of their own.

**The swapped-input fault stalled the whole CI.** With the rejection loop's error amplifier swapped (the planted fault dcr_swapped), the dark operating point of dcr_range at ss_hot spent 22 minutes in gmin stepping with ngspice's default solver, in the CI run on commit d979aa0, while the other corners took seconds. The fault was caught, but the faults check took 1312 s and the whole run 57 minutes. The bench now factors with KLU, as chip_eye and the trim benches do: the faulted run at ss_hot takes 4 s with the same 61.06 mV, and the design's own figure at ss_hot is unchanged at 2.667 mV (ngspice on the CI run's faulted deck, and signoff sim dcr_range at ss_hot).

**The drawn blocks broke the whole receiver's rows.** With the gain stage redrawn for low wiring resistance and the comparator's preamplifier, its latch and clock gate and the trim DAC simulated from their extractions, the whole CI on commit 46d7788 met 39 of 46 rows (its spec rows took 55 minutes, the whole run 64): chip_cal's worst MOS reached 1.361 V at ff_cold (sample 3) against 1.32 V, and chip_cal_light's 1.357 V; the model's reference run passed its own 5-minute limit at tt; the operating points of dcr_range at ss_cold and of rssi at ss_hot (sample 2) failed; and two planted faults could not be judged, since their rows failed without them. Each block alone had passed DRC, LVS and its own row, and single benches of the receiver had passed at one corner each (cmp_offset at ss_hot with 20 samples, chip_cal at tt and ss_cold). The work was backed out on commit 95f598d and brought back after each failure was run alone at its corner: dcr_range at ss_cold failed from the KLU change made before the blocks, the model's reference and rssi lost operating points that the bench methods now find (KLU for the reference, a dc sweep of the light for rssi), and the stress came from the drawn clock gate (below).

**KLU lost the swapped-input fault at ss_cold.** With dcr_range factored by KLU, the faulted operating point at code 63 failed at ss_cold (timestep too small after gmin and source stepping), so the fault dcr_swapped could not be judged and the CI run on commit d24186d failed after 2295 s, with every spec row met. The same failure of dcr_range at ss_cold in the run on commit 46d7788 came from this change, not from the drawn blocks. ngspice on the faulted decks of all four corners: the default solver converges at ss_cold in 5 s but took 22 minutes at ss_hot; KLU with gmin at 1e-11 S (ngspice's default is 1e-12) converges at every corner in 8 to 10 s, the fault missing by 61 to 66 mV, and the design's own figures stay the same to six digits (2.08519, 2.66704, 3.01151, 1.55751 mV at tt, ss_hot, ss_cold, ff_cold). A shunt of 1e12 ohm on every node also converged, but moved the design's figures in the fifth digit.

**The rssi bench lost its operating point at 500 uA.** Each light level of the rssi bench was an operating point from scratch. With the comparator's blocks extracted, the one at 500 uA failed at ss_hot in mismatch sample 2 (after gmin and source stepping and a transient op), in the CI run on commit 46d7788 and again in signoff sim rssi at ss_hot. KLU did not help: on the schematics it lost two of the five samples, one of them inside the trim search. The bench now trims by operating points as before and then sweeps the light with dc from 0 to 500 uA in 10 uA steps, each point carried from the last. On the schematics it gives the same error in every sample (9.756 percent at worst, sample 1), and with the blocks drawn every sample converges (signoff sim rssi at ss_hot, five samples, on both trees).

**The loop bench lost its operating point at ss_cold.** With the input clamp's second capacitor in place, which adds no DC path, the loop bench's operating point from scratch failed gmin and source stepping and the transient op at ss_cold, in all four runs, in the CI run on commit d4dbc10. Without that capacitor, or with its terminals listed the other way round, or with KLU, it converged, so the failure rode on the matrix ordering. The bench now shunts every node by 1e13 ohm, as chip_bright does, and converges at the four corners with the same phase margins as before, and with the planted gate-bypass fault too (signoff sim loop at every corner, both).

Drawn blocks
------------

**LVS kept the DAC's dummies.** The four dummy units at the ends of the DAC's column, gate on vnbf and source and drain on vss, were kept by LVS as extra devices and left vnbf unmatched, while npn dummies with every terminal on vss are dropped. The dummies are now in circuits/idac.spice, where they add the gate capacitance of four units to vnbf (signoff run signoff/idac.toml --only drc,lvs).

**A code sweep by operating points took minutes.** The first dac_steps bench ran one operating point of the whole receiver for each of the 64 codes, 7 minutes at tt with gmin stepping on every one, and vectors made before an op were out of scope after it, because each op opens a new plot. The bench now reads im's and ir's levels from one operating point of the receiver and sweeps the code with dc on the DAC alone (signoff sim signoff/idac.toml dac_steps at tt).

**The DAC's inputs saw unequal wiring.** im ran beside the MSB's common-source line and ir beside the vss trunk, 1.49 fF against 0.47 fF to that line. A vss line left of im at the trunk's distance from ir evens them (5.62 and 6.47 fF of wiring in all, 3.41 and 3.43 fF to vss).

**The drawn clock gate lifted ckd past the stress limit.** In chip_cal at ff_cold the worst MOS was the clock gate's hold switch, whose gate ckd rose to 1.361 V (sample 3) while vddl sat at 1.245 V. The clock's falling edge raises ckb and the logic raises cmp_en in the same 40 ps, and the drawing couples both into ckd (3.3 fF from ckb and 1.5 fF from en, against about 45 fF on ckd), which its 2 um PMOS cannot hold down that fast. Moving en's track away from ckd gave 1.355 V, and twice the capacitor on ckd 1.333 V, since most of the coupling is in the stubs and device heads rather than the tracks. With en and ckb both kept off ckd's neighbours and ckd's capacitor at 3 by 12 um, four times ckb's, chip_cal at ff_cold gives 1.311 V (three samples) and chip_cal_light 1.305 V, the worst device now the latch's own (signoff sim at ff_cold, with tia_core, cmp_preamp, idac, strongarm and clkgate drawn). ckd only steers the enable latch, so the latch's decision time is unchanged (2.452 ns at ss_cold, as before within 7 ps).

**The wide core wiring cost capacitance.** The first redraw of the gain stage for low resistance used 2.4 um tracks for out, sp and their replicas, which doubled their wiring capacitance (out 71 to 130 fF) and lowered the capacitance-only bandwidth at ss_hot and 600 fF from 2.18 to 2.09 GHz. At 1.6 um with wider gaps, and with out joined down the middle on M5, the bandwidth is 2.07 GHz after every other mend, and the resistance costs at most 3.4 percent (signoff sim ac at ss_hot, and the wiring resistance record).

**KLU lost dcr_range's code-63 point once the blocks were drawn.** In the CI run on commit 84df7f0, with all seven blocks drawn, dcr_range with KLU and gmin at 1e-11 S failed its code-63 operating point at ss_hot and ss_cold, and the whole spec took 3811 s with every other row met. ngspice on that run's four decks and on the swapped-input fault's four decks, each with five solver settings: the default solver converged on all eight in 15 to 28 s, the default solver with gmin at 1e-11 S on all eight but took 138 s at ss_cold, and KLU with gmin at 1e-10 S, with a 1e13 ohm shunt, or with both the shunt and gmin at 1e-11 S each lost one deck. The bench is back on the default solver, which also stalled the fault for 22 minutes at ss_hot before the blocks were drawn, so its operating points stay fragile. A sweep of all six bits together from code 0 to code 63 by dc was tried too, and failed at three quarters of the way at every corner, where every bit driver sits between its levels.
