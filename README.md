# saccade-rx

saccade-rx is a 2.5 Gb/s optical-receiver transimpedance front end, built as IP on IHP SG13G2 (ihp-sg13g2). It turns the photocurrent of an external photodiode of 600 fF to 1.2 pF into a differential voltage on a 100 ohm load, and trims its own output offset at power-up.

The gain stage is a common-emitter npn13G2 with an rppd feedback resistor. Its load is an sg13_lv PMOS current source with a small coil in its source and an rppd Rd across it. The PMOS presents the coil as Ls(1 + gm R) in series with R, the parallel of Rd and its own ro, so a coil of 2 nH acts as one of about 17 nH (inductance-enhanced active shunt peaking, after Oh and Lee, "An Inductance Enhancement Technique and Its Application to a Shunt-Peaked 2.5 Gb/s Transimpedance Amplifier Design", section III). A replica of the stage, low-passed near 10 MHz, is the reference that makes the signal differential. A post-amplifier and emitter followers drive the load. At power-up a successive-approximation loop in SystemVerilog steps a 6-bit current DAC between the inputs of the two stages until a comparator across the outputs reads no offset. Once the trim is done, a rejection loop integrates the outputs' difference and feeds the average photocurrent back into the input, so the eye stays centred on 0 V up to 0.5 mA of average light, and the pin rssi carries a tenth of that current, within 10 percent at the four corners.

## Block diagram

```
 photodiode            vdda -- Ls (coil, Q = 5)
 Ipd || Cpd              |
 -- 10 ohm -- iin --> main stage -- out1 ------------------+
                     (Q1, Mp || Rd, Rf, Rb)                v
                         ^                          postamp --> outbuf --> outp, outn
 idac -------------------+                             ^      (followers)    (100 ohm)
 (6 bit, steering)       v                             |                      |
   dummy photodiode - replica stage -- outr -- ref_lpf +  ref                 |
                     (Q1r, Mpr || Rdr, Rfr, Rbr)                              |
 cmp <-- strongarm <-- cmp_preamp (followers, npn pair, level shift) <--------+
   |          ^ latch clock <-- clkgate <-- clk, cmp_en
   v
 sar_cal (SystemVerilog, d_cosim) --> dac[5:0], cmp_en, cal_done

 dcr: outp - outn --> low-pass --> error amplifier, held until cal_done --> Mdc (source) and Mdn (sink) on iin
                                                                       --> 1:10 copy --> rssi
```

## Ports

| Port | Direction | Supply | Use |
|---|---|---|---|
| iin | input | vdda | Photodiode current through the 10 ohm bond, drawn out of iin: the photodiode's cathode on iin, its anode on vss or a negative bias |
| outp, outn | output | vdda | Differential output into 100 ohm; light drives outp above outn |
| rssi | output | vdda | One tenth of the average photocurrent, into 5 kohm to vss (0 to 0.6 V); within 10 percent at the four corners, not hot on fast silicon or with vdda and vddd at opposite ends of their ranges |
| cal_done | output | vddl | High once the offset trim has finished; the rejection loop runs from then on |
| clk | input | vddd | 100 MHz clock |
| rst_n | input | vddd | Active-low reset; the trim starts when it is released. Ramp vdda and vddd over at least 200 ns and release rst_n at least 1 us after they are final |
| ibias | input | vdda | 100 uA bias current into the IP |
| vdda | supply | | 1.5 V (1.42 to 1.58 V), analog blocks |
| vddd | supply | | 1.2 V (1.08 to 1.32 V), feeds the local rail vddl of the latch, the DAC switches and the logic |
| vss | ground | | |

## Bright inputs

The front end is DC-coupled from the photodiode to the outputs, so without correction the average photocurrent would shift the eye away from the 0 V threshold of a limiting amplifier. The rejection loop dcr integrates outp minus outn and drives a cascoded PMOS source into iin that supplies the average photocurrent, and a small NMOS sink that covers the trim DAC's range when the output sits low, with vdda and vddd at the same end of their ranges. It rejects 0 to 0.5 mA of average light. The loop is held while cal_done is low, so the trim decides in the dark as before, and it starts from rest when cal_done rises. With the loop running the path is a high-pass whose corner stays under 1 MHz at 0.5 mA and falls to about 0.1 MHz at 10 uA. Clamps keep iin and Q1's collector in range while the loop is held or has not yet settled. The datasheet has the details, and the rows under light are in the table below.

## Results

The figures below are from the CI run of `bash .ci/run` on commit 3ba4f63 (2026-12-25), in a clean clone with an empty HOME (74 minutes on 8 cores), copied from signoff's spec tables by `make datasheet`. Every analog bench simulates the seven drawn blocks (tia_core, cmp_preamp, strongarm, clkgate, idac, postamp and outbuf) from their extractions (capacitance only) and the others (bias, ls_coil, ref_lpf, inbuf and dcr) from their schematics with estimated wire loads. signoff's own table labels these rows "on the schematic" even where the drawn blocks are extracted, and its run notes name the blocks that stay schematic. Rows are held at tt, ss_hot, ss_cold and ff_cold, and the calibration rows with five fixed-seed mismatch samples at each corner. The model's rows come from the Python model fitted at each corner, the logic's rows from its testbenches in Icarus, and the flow's rows from the trim logic routed by the OpenROAD flow and timed at the slow and fast Liberty corners. "Worst" is the worst value over the corners and samples, taken where it says. In that run signoff/tia.toml, signoff/core.toml and the block configurations cmp_preamp, idac and postamp end SIGNOFF PASS, strongarm ends SIGNOFF OPEN with latch_decision on the pending list, and every planted fault was caught. The output return loss is a stretch row, computed with scikit-rf from the output impedance of the extracted blocks.

<!-- tia table, generated by scripts/datasheet.py -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential transimpedance at 100 MHz, 600 fF | at least 60 | 64.034 | dBOhm | ss_hot cpd=6e-13 | 64.034 | 66.093 | met on the schematic |
| -3 dB bandwidth, 600 fF | at least 1.4 | 1.9999 | GHz | ss_hot cpd=6e-13 | 1.9999 | 3.0713 | met on the schematic |
| -3 dB bandwidth, 1.2 pF (stretch) | at least 1 | 1.3837 | GHz | ss_hot cpd=1.2e-12 | 1.3837 | 2.1804 | met on the schematic (stretch) |
| Transimpedance peaking above its 100 MHz value, 600 fF to 1.2 pF | at most 1.5 | 0.48878 | dB | ff_cold cpd=6e-13 | 0.015632 | 0.48878 | met on the schematic |
| Phase margin of the shunt-feedback loop, 600 fF to 1.2 pF | at least 45 | 55.057 | deg | ff_cold cpd=6e-13 | 55.057 | 71.343 | met on the schematic |
| Phase margin of the replica stage's shunt-feedback loop | at least 45 | 81.484 | deg | ff_cold | 81.484 | 86.824 | met on the schematic |
| Input-referred noise current, rms over 10 MHz to 1.4 GHz, 600 fF (estimated from .noise) | at most 7 | 5.9152 | pA/rtHz | ss_hot cpd=6e-13 | 4.7329 | 5.9152 | met on the schematic |
| Output return loss up to 1.4 GHz (stretch) | at least 10 | 9.0913 | dB | ss_hot | 9.0913 | 10.734 | missed on the schematic (stretch) |
| Transimpedance of the whole circuit in transient, typical | at least 1 | 1.6855 | kOhm | tt | 1.6855 | 1.6855 | met on the schematic |
| Transimpedance of the whole circuit in transient | at least 1 | 1.4906 | kOhm | ss_hot | 1.4906 | 1.8139 | met on the schematic |
| PRBS7 eye, vertical opening, differential | at least 12 | 28.759 | mV | ss_hot | 28.759 | 35.029 | met on the schematic |
| PRBS7 eye, horizontal opening | at least 0.6 | 0.96102 | UI | ss_cold | 0.96102 | 0.97494 | met on the schematic |
| Supply power, both supplies | at most 30 | 20.399 | mW | tt | 20.399 | 20.399 | met on the schematic |
| Differential output offset after calibration (magnitude) | at most 5 | 2.799 | mV | ff_cold sample 5 | 0.22574 | 2.799 | met on the schematic |
| Calibration time from reset release to the done flag | at most 1 | 0.75293 | us | ss_cold sample 4 | 0.75269 | 0.75293 | met on the schematic |
| Differential output offset before trim (magnitude, printed only) | no limit | 3.1495 | mV | tt sample 1 | 0.019649 | 11.201 | measured on the schematic (stretch) |
| Largest voltage across any two terminals of any MOS device | at most 1.32 | 1.3105 | V | ff_cold sample 5 | 1.094 | 1.3105 | met on the schematic |
| Largest collector-emitter voltage of any npn13G2 | at most 1.5 | 1.3855 | V | ff_cold sample 5 | 1.2482 | 1.3855 | met on the schematic |
| Model bandwidth against the transistors, 600 fF | at most 10 | 2.3478 | % | ss_cold | 0.85672 | 2.3478 | met on the schematic |
| Failed checks of the logic's self-checking bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Violations left by the router | at most 0 | 0 |  | tt | 0 | 0 | met |
| Setup slack, slow corner, 5% derate | at least 0 | 2.248 | ns | tt | 2.248 | 2.248 | met |
| Hold slack, slow corner, 5% derate | at least 0 | 0.261 | ns | tt | 0.261 | 0.261 | met |
| Setup slack, fast corner, 5% derate | at least 0 | 2.682 | ns | tt | 2.682 | 2.682 | met |
| Hold slack, fast corner, 5% derate | at least 0 | 0.125 | ns | tt | 0.125 | 0.125 | met |
| Comparator input offset, 3 sigma about the mean (R7) | at most 2.5 | 1.7192 | mV | ss_hot, 3sigma of 20 samples | -1.2933 | 1.7192 | met on the schematic |
| Final trim code away from both ends of the DAC range (R4) | at least 1, at most 62 | 23 |  | ss_hot sample 3 | 23 | 34 | met on the schematic |
| Latch firings in one trim, exactly one a bit (R11) | at least 6, at most 6 | 6 |  | tt sample 1 | 6 | 6 | met on the schematic |
| Latch firings before reset release or after the done flag, none (R11) | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| Comparator pair base-collector voltage at the trip point (R14) | at most 0 | -0.048624 | V | ss_hot | -0.17156 | -0.048624 | met on the schematic |
| Phase margin of the shunt-feedback loop at 600 fF, at most, so that the load's enhanced inductance shapes the loop (R15) | at most 75 | 64.636 | deg | ss_cold cpd=6e-13 | 55.057 | 64.636 | met on the schematic |
| Setup slack, slow corner, 5% derate, with margin for vddl near 1.0 V (R13) | at least 1.5 | 2.248 | ns | tt | 2.248 | 2.248 | met |
| Largest DAC group weight error, in LSB, from the model's fit | at most 0.5 | 0.016491 | LSB | ss_cold | 0.0062254 | 0.016491 | met on the schematic |
| DAC step at the output from the model | at most 2.5 | 1.4464 | mV | ff_cold | 1.0639 | 1.4464 | met on the schematic |
| PRBS7 eye about 0 V differential, vertical opening, 0 to 20 uA and 0 to 200 uA (R20) | at least 12 | 28.577 | mV | ss_hot ihigh=2e-05 | 28.577 | 102.69 | met on the schematic |
| PRBS7 eye about 0 V differential, horizontal opening, 0 to 20 uA and 0 to 200 uA (R20) | at least 0.6 | 0.95614 | UI | ss_cold ihigh=0.0002 | 0.95614 | 0.98413 | met on the schematic |
| Differential transimpedance at 100 MHz under 10 uA to 0.5 mA of average light, 600 fF | at least 60 | 64.014 | dBOhm | ss_hot idc=0.0005 | 64.014 | 66.091 | met on the schematic |
| -3 dB bandwidth under 10 uA to 0.5 mA of average light, 600 fF | at least 1.4 | 1.9446 | GHz | ss_hot idc=0.0005 | 1.9446 | 3.0642 | met on the schematic |
| Low-frequency corner of the rejection loop under 10 uA to 0.5 mA of average light | at most 1 | 0.86647 | MHz | ff_cold idc=0.0005 | 0.040973 | 0.86647 | met on the schematic |
| Phase margin of the rejection loop at 10 uA and 0.5 mA of average light | at least 45 | 60.289 | deg | ff_cold idc=0.0005 | 60.289 | 90.758 | met on the schematic |
| Input-referred noise current with 10 uA of average light, rms over 10 MHz to 1.4 GHz, 600 fF (estimated from .noise) | at most 7 | 6.4001 | pA/rtHz | ss_hot | 5.2354 | 6.4001 | met on the schematic |
| Dark output offset with the rejection loop and the DAC at code 0 or 63, the worse (R29) | at most 5 | 3.0112 | mV | ss_cold | 1.5573 | 3.0112 | met on the schematic |
| rssi error in percent of a tenth of the light or of 2 uA, whichever is larger (10 percent is 0.2 uA at the low end), 10 uA to 0.5 mA, trimmed code (R30) | at most 10 | 5.4119 | % | ss_hot sample 1 | 0.62722 | 5.4119 | met on the schematic |
| Largest voltage across any two terminals of any MOS device, PRBS7 under light (R26, R27) | at most 1.32 | 1.2659 | V | ff_cold ihigh=0.0002 | 1.0454 | 1.2659 | met on the schematic |
| Largest collector-emitter voltage of any npn13G2, PRBS7 under light (R26) | at most 1.5 | 1.361 | V | ff_cold ihigh=0.0002 | 1.1273 | 1.361 | met on the schematic |
| Largest voltage across any two terminals of any MOS device, power-up and trim under 0.5 mA of light (R26, R27) | at most 1.32 | 1.3052 | V | ff_cold | 1.1246 | 1.3052 | met on the schematic |
| Largest collector-emitter voltage of any npn13G2, power-up and trim under 0.5 mA of light (R26) | at most 1.5 | 1.4131 | V | ff_cold | 1.3451 | 1.4131 | met on the schematic |
| Differential output offset after calibration (magnitude), 200 ns supply ramp, reset released 1 us after it, 85 C | at most 5 | 1.0602 | mV | ff_cold temp=85 sample 5 | 0.18097 | 1.0602 | met on the schematic |
| Calibration time from reset release to the done flag, 200 ns supply ramp, reset released 1 us after it, 85 C | at most 1 | 0.7527 | us | ff_cold temp=85 sample 4 | 0.7527 | 0.7527 | met on the schematic |
| Largest voltage across any two terminals of any MOS device, 200 ns supply ramp, reset released 1 us after it, 85 C | at most 1.32 | 1.3063 | V | ff_cold temp=85 sample 4 | 1.3036 | 1.3063 | met on the schematic |
| Largest collector-emitter voltage of any npn13G2, 200 ns supply ramp, reset released 1 us after it, 85 C | at most 1.5 | 1.3781 | V | ff_cold temp=85 sample 5 | 1.3691 | 1.3781 | met on the schematic |
| Largest voltage across any two terminals of any MOS device, reset held under 0.5 mA of light, at both ends of both supplies (R26, R27) | at most 1.32 | 1.251 | V | tt vdd=1.42 vddd=1.32 | 1.0435 | 1.251 | met on the schematic |
| Largest collector-emitter voltage of any npn13G2, reset held under 0.5 mA of light, at both ends of both supplies (R26) | at most 1.5 | 1.4213 | V | ss_cold vdd=1.58 vddd=1.32 | 1.33 | 1.4213 | met on the schematic |
| Least margin of drain-source voltage over saturation voltage, load, tails and sinks, dark at DAC codes 0 and 63 and under 0.5 mA (R18, R19) | at least 50 | 58.411 | mV | ss_cold | 58.411 | 81.951 | met on the schematic |
<!-- end of tia table -->

The drawn core alone (signoff/core.toml, DRC clean and LVS matched in the same run) holds its own row:

<!-- core table, generated by scripts/datasheet.py -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Main shunt-feedback loop phase margin of the drawn stage alone, 600 fF and 1.2 pF | at least 45 | 55.067 | deg | ff_cold cpd=6e-13 | 55.067 | 69.415 | met |
<!-- end of core table -->

The eye at the corner with the least opening and the trim of the first typical sample, from the same CI run, plotted by `make datasheet`:

![PRBS7 eye at ss_hot](doc/plots/eye_worst.png)

![Offset trim at tt](doc/plots/trim_tt.png)

The datasheet, doc/datasheet.rst, has every row at each corner with the source of each figure.


## CPU time

<!-- cpu table, generated by scripts/datasheet.py -->
Each bench's simulation time in the CI run on commit 3ba4f63, summed over its runs (corners, capacitances, light levels and mismatch samples) from the times of its run folders' command and log files. The planted faults' reruns, the model, the logic and the flow are not counted.

| Bench | Runs | CPU minutes |
|---|---|---|
| chip_cal | 20 | 203.8 |
| cmp_offset | 24 | 78.7 |
| chip_bright | 8 | 72.4 |
| chip_cal_ramp | 5 | 50.9 |
| chip_eye | 4 | 38.0 |
| chip_cal_light | 2 | 18.1 |
| rssi | 5 | 11.6 |
| loop | 20 | 4.6 |
| reset_light | 16 | 4.1 |
| headroom | 4 | 3.0 |
| ac | 16 | 2.4 |
| dcr_loop | 8 | 2.2 |
| ac_bright | 12 | 2.2 |
| sparam | 4 | 2.0 |
| dcr_range | 4 | 1.4 |
| noise_bright | 4 | 1.1 |
| noise | 4 | 0.7 |
| all | 160 | 497.2 |
<!-- end of cpu table -->

That run took 74 minutes on 8 cores: 65 for the receiver's spec rows, 4 for its planted faults, and the rest for the build, pytest and the block configurations. It misses the 40 minutes that the project aims at, mostly through chip_cal's 20 samples and cmp_offset with the drawn preamplifier.

## Tools

You need the `signoff` command, the project's sign-off tool, on your PATH. It runs the benches at every corner and judges each figure against the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list of open items in `signoff/pending`, which the test command prints.

The machine must also provide ngspice 45 with XSPICE and d_cosim, Icarus Verilog, KLayout with its Python module, OpenROAD with Yosys and OpenSTA, the OpenROAD flow scripts under `$FLOW_HOME`, and the ihp-sg13g2 PDK under `$PDK_ROOT`. The set-up step installs the Debian and Python packages (numpy, scipy, scikit-rf, pytest, matplotlib) that the scripts use.

## Use

Two commands do all the set-up on a fresh machine:

```
make main    # typical-corner eye and trim, with their plots in build/plots
make test    # pytest of the measurement scripts, then signoff run on each configuration in signoff/
```

CI runs `bash .ci/run`, which calls `make test`.

`make layout` runs every script in layout/, each drawing one leaf block into build/gds/, and `make layout-png` plots each into doc/plots/. Every drawn block has its layout key in signoff/tia.toml, so every bench of the whole receiver simulates its capacitance extraction in place of its schematic, and a configuration of kind analog of its own (DRC, LVS, extraction, and one row on the block alone). The other blocks (bias, ls_coil, ref_lpf, inbuf and dcr) are simulated from their schematics, with estimated wire loads where they have them.

| Block | Size (um) | Area (um2) | Matching | Configuration and row | Plot |
|---|---|---|---|---|---|
| tia_core | 134.4 x 101.5 | 13642 | main and replica units interleaved, npn and PMOS dummies at the ends, vss shields between main and replica tracks | signoff/core.toml, core_pm (the specification's) | doc/plots/tia_core_layout.png |
| cmp_preamp | 208.0 x 339.9 | 70691 | 384 pair units in a common-centroid array inside a ring of 84 dummies, followers, sources and sinks in p n n p order | signoff/cmp_preamp.toml, preamp_gain at least 8 | doc/plots/cmp_preamp_layout.png |
| strongarm | 49.3 x 71.7 | 3536 | input pair and both cross-coupled pairs common-centroid with dummies, buffers, precharge and SR latch mirror-symmetric | signoff/strongarm.toml, latch_decision at most 1 ns at ss_cold, not met (2.459 ns, on the pending list) | doc/plots/strongarm_layout.png |
| clkgate | 49.5 x 35.0 | 1732 | none needed, its capacitors beside the rows, ckd's track kept clear of en and ckb | with strongarm | doc/plots/clkgate_layout.png |
| idac | 84.7 x 58.0 | 4915 | every unit its own device in one column, groups interleaved about the centre row, two dummies at each end | signoff/idac.toml, dac_steps at most 0.5 LSB over ten mismatch samples | doc/plots/idac_layout.png |
| postamp | 96.6 x 38.4 | 3712 | pair units A B B A A B B A between npn dummies, loads side by side, the tail one NMOS of 96 fingers | signoff/postamp.toml, postamp_bw at least 4 GHz into 100 ohm, with outbuf | doc/plots/postamp_layout.png |
| outbuf | 96.6 x 37.8 | 3656 | follower units A B B A A B B A between npn dummies, sinks in p n n p order with the series resistors between them | with postamp | doc/plots/outbuf_layout.png |

Sizes are what `make layout` prints and areas are the figures of each configuration's DRC check, run while the blocks were drawn. The gain stage's wiring is drawn for low resistance (via arrays, an emitter rail on two metals tapped onto an M5 plane, out joined down the middle). The sign-off extracts capacitance only, and `make resistance-record` extracts the drawn blocks with resistance too and compares ac and loop at ss_hot and ss_cold (doc/resistance_record.rst).

![Gain stage layout](doc/plots/tia_core_layout.png)

The trim logic has its own testbench and reset test in Icarus (`make logic`) and goes through the kit's stock OpenROAD flow for the sg13g2 cells (`make flow`). Both are benches of signoff/tia.toml.

Records too long for CI are kept as make targets whose pages are committed:

```
make crossings            # the shortest benches at the corner crossings, into doc/crossings.rst
make record               # the gain stage against a plain resistive load, into doc/load_record.rst
make prbs-record          # a long PRBS31 record through the model, into doc/prbs_record.rst
make sensitivity          # bit error ratio against input current from the model, into doc/sensitivity.rst
make calibration-record   # the trim over many mismatch draws with the model, into doc/calibration_record.rst
make bright-eye           # the 0 to 1 mA PRBS7 eye with the rejection loop, into doc/bright_eye.rst
make bright-steps         # light stepping on from the dark, until the eye opens about 0 V, into doc/bright_steps.rst
make bright-powerup       # power-up and trim under 1 mA of light, into doc/bright_powerup.rst
```

After a whole sign-off run, `make datasheet RUN="..."` writes the datasheet's table and plots and the tables above from build/signoff. The datasheet is doc/datasheet.rst.


## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | One SPICE subcircuit a block, the analog top tia_analog and the product top saccade_rx |
| rtl/ | The trim logic, sar_cal.sv |
| verif/ | The trim logic's testbench and reset test |
| flow/ | The OpenROAD flow configuration, constraints and script for the trim logic |
| model/ | The Python model of the front end and its command bench |
| layout/ | The klayout.db scripts that draw the leaf blocks, one a block, with their shared drawing primitives (shapes.py) |
| benches/ | ngspice testbenches |
| measure/ | Post scripts that turn bench output into figures |
| tests/ | pytest tests of the post scripts, with their inputs in tests/cases/ |
| signoff/ | Sign-off configurations, the specification's limits and the pending list |
| doc/ | Design review, failure log, records and plots |
| scripts/ | Set-up, check, plot and record scripts |
