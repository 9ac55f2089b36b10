saccade-rx datasheet
====================

saccade-rx is a 2.5 Gb/s optical-receiver transimpedance front end for IHP SG13G2. It takes the current of an external photodiode of 600 fF to 1.2 pF and drives a differential voltage into a 100 ohm load. At power-up it trims its own output offset, and it raises cal_done when the trim is complete. From then on a rejection loop removes the average photocurrent, so the eye stays centred on 0 V differential from the dark up to 0.5 mA of average light, and the pin rssi reports a tenth of that current, within 10 percent at the four corners. You supply 1.5 V for the analog blocks, 1.2 V for the latch, the DAC switches and the logic, a bias current of 100 uA, a 100 MHz clock and an active-low reset.

The gain stage is a common-emitter npn13G2 with an rppd feedback resistor. Its load is an sg13_lv PMOS current source with a 2 nH coil in its source and an rppd across it. The PMOS presents the coil multiplied by about 1 + gm R, so the small coil peaks the response as a much larger one would (inductance-enhanced active shunt peaking, after Oh and Lee, "An Inductance Enhancement Technique and Its Application to a Shunt-Peaked 2.5 Gb/s Transimpedance Amplifier Design", section III). A replica of the stage, low-passed near 10 MHz, gives the reference against which the signal is made differential. A post-amplifier and emitter followers drive the outputs.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Supply
     - Use
   * - iin
     - input
     - vdda
     - Photodiode current, drawn out of iin. Connect the photodiode's cathode to iin through its bond (the benches use 10 ohm) and its anode to vss or to a negative bias. The input sits near 0.8 to 0.9 V. A photodiode the other way round pushes current into iin, inverts the output and defeats the rejection loop, which can only source the light's average.
   * - outp, outn
     - output
     - vdda
     - Differential output into 100 ohm. Light drives outp above outn.
   * - rssi
     - output
     - vdda
     - Received signal strength. A current of one tenth of the average photocurrent flows out of rssi. Load it with 5 kohm to vss (0.25 V at 0.5 mA of light) and keep it between 0 and 0.6 V. It is within 10 percent at the four corners, and not hot on fast silicon or with vdda and vddd at opposite ends of their ranges (Bright inputs).
   * - cal_done
     - output
     - vddl
     - High once the offset trim has finished. It stays high until the next reset.
   * - clk
     - input
     - vddd
     - 100 MHz clock for the trim logic.
   * - rst_n
     - input
     - vddd
     - Active-low reset. The trim starts when it is released, at least 1 us after vdda, vddd and ibias are final (Start-up and trim).
   * - ibias
     - input
     - vdda
     - 100 uA bias current into the IP. Every bias current is mirrored from it.
   * - vdda
     - supply
     -
     - 1.5 V, analog blocks.
   * - vddd
     - supply
     -
     - 1.2 V. It feeds the local rail vddl, about 70 mV lower, which supplies the latch, the DAC switches and the logic.
   * - vss
     - ground
     -
     -

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - vdda
     - 1.42 to 1.58 V
   * - vddd
     - 1.08 to 1.32 V
   * - Temperature
     - 0 to 85 C
   * - Photodiode capacitance
     - 600 fF to 1.2 pF
   * - Output load
     - 100 ohm differential
   * - Bit rate
     - 2.5 Gb/s NRZ
   * - clk
     - 100 MHz

The figures are held at four corners. tt is typical process at 1.5 V, 1.2 V and 27 C. ss_hot and ss_cold are slow process with slow resistors, capacitors and npn devices at 1.42 V and 1.08 V, at 85 C and 0 C. ff_cold is fast process with fast passives at 1.58 V and 1.32 V and 0 C.

Start-up and trim
-----------------

Ramp vdda and vddd from 0 V over at least 200 ns, and hold rst_n low until at least 1 us after vdda, vddd and ibias have reached their final values. While rst_n is low the DAC holds mid-code (100000), the latch clock is stopped and cal_done is low. The clock must run from the release of rst_n on. The rejection loop's hold point settles about 0.5 us after the supplies; until then the loop's PMOS source passes current into iin, most on fast, hot silicon, and a trim would decide on a drifting output. Keep the photodiode dark from the release of rst_n until cal_done rises.

With a 200 ns ramp and rst_n released 1 us after it, at ff_cold's supplies and 85 C, the trim ends within 1.06 mV in five mismatch samples, cal_done rises 0.753 us after the release, no MOS device sees more than 1.306 V and no npn more than 1.378 V (rows offset_ramp, cal_time_ramp, mos_stress_ramp and npn_stress_ramp, CI run on commit 3ba4f63). At the four corners the same timing gives at most 1.56 mV, 1.310 V on a MOS device (the latch during the trim, ff_cold) and 1.302 V on an npn over five samples each (signoff sim of chip_cal_ramp on commit 6972f34's circuits). The rows offset, cal_time, mos_stress and npn_stress release rst_n at the end of a 100 ns ramp and hold at the four corners. At ff with 85 C that timing fails: in mismatch sample 5 the trim ends 13.3 mV off and a bias PMOS sees 1.332 V at the ramp's end (chip_cal_ramp's deck with the ramp and release edited, in ngspice). Ramps between 100 and 200 ns were not run. Every figure in this paragraph simulates the drawn blocks from their extractions and bias, dcr and the other undrawn blocks from their schematics.

After release the logic synchronises rst_n in two clock cycles and waits eight more. It then decides one DAC bit at a time from the MSB down. Each bit is set, left 10 cycles to settle, and decided by one firing of the comparator across the outputs, so the latch fires exactly six times. cal_done rises 76 cycles after release, 0.76 us at 100 MHz, and the code is held until the next reset. The comparator's clock is stopped while data is received, so it cannot disturb the outputs.

.. image:: plots/trim_tt.png

Bright inputs
-------------

The front end is DC-coupled from the photodiode to the outputs. Without correction the average photocurrent would appear at the outputs, and a limiting amplifier that decides at 0 V differential would read every bit as '1'. An error amplifier therefore integrates outp minus outn through a low-pass near 5 MHz and drives a cascoded PMOS source into iin that supplies the average photocurrent. A small NMOS sink on the same loop draws current from iin when the output sits below 0 V. Its drive comes from the integrator, which swings only up to the logic rail vddl, so it covers the trim DAC's range only with vdda and vddd at the same end of their ranges. There a trim made under light (which pins the code at an end) is corrected once the light falls, and the dark offset with the DAC at either end stays within 3.01 mV at the four corners (row dcr_offset, CI run on commit 4cdb9a9). With vdda at 1.58 V and vddd at 1.08 V the correction fails: in the dark at code 0 the output stays 12.3 to 42.6 mV low (dcr_range by signoff sim at the four corners on commit 6972f34, the worst at ff_cold). With vdda at 1.42 V and vddd at 1.32 V it held, 4.23 mV at worst (ss_cold). These runs simulate the drawn blocks from their extractions and dcr from its schematic. The loop holds the output's average at its own offset, a few mV.

The loop is held while cal_done is low, so the trim decides as before, and it starts from rest when cal_done rises. Keep the photodiode dark from the release of rst_n until cal_done rises. With the loop running, the signal path is a high-pass whose corner rises with the average light, to 0.83 MHz at most with 0.5 mA (ff_cold). With 10 uA of light the corner is 0.04 to 0.09 MHz, so after a step of average light the loop needs 10 to 20 us to settle. The rejection covers 0 to 0.5 mA of average photocurrent at every corner.

Two clamps protect the stage from light that the loop has not yet cancelled, during the supply ramp, a reset or the trim. An npn follower holds iin above about 0.3 V, and its base tracks the supply ramp. A sense PMOS with an npn sink holds out1 0.30 to 0.35 V above the replica's output, and the sense PMOS's threshold follows its process corner through a matched copy. With reset held under 0.5 mA, at every corner and at both ends of both supplies, Q1 sees at most 1.421 V and no MOS device more than 1.251 V (rows mos_stress_reset and npn_stress_reset, CI run on commit 4cdb9a9, drawn blocks extracted and dcr from its schematic). Neither npn conducts with the loop settled at 0 to 200 uA.

In the CI run on commit d979aa0, with the drawn gain stage extracted and dcr from its schematic, the eye about 0 V opens at least 28.96 mV and 0.965 UI with PRBS7 of 0 to 20 uA, and 96.4 mV and 0.959 UI with 0 to 200 uA. The loop's phase margin is at least 60 deg, and the dark offset with the DAC at either end of its range is 3.01 mV at most.

rssi is a one-to-ten copy of the loop's source, so it also carries what that source passes in the dark. At the four corners that is at most 0.054 uA (nominal devices), and the error stays within 10 percent: 5.41 percent at ss_hot over five samples (row rssi_err, CI run on commit 4cdb9a9), and at most 8.92 percent at tt, ss_cold and ff_cold over five samples each (ss_cold). On fast silicon at 85 C the source passes current at its hold point, which the trim absorbs and the loop keeps, so rssi carries 0.43 to 0.86 uA in the dark and while cal_done is low, and its error at 10 uA of light is 13.7 percent with vdda at 1.42 V, 23.2 percent at 1.58 V, and 34.6 percent at 1.58 V with vddd at 1.08 V. With vdda and vddd at opposite ends of their ranges the error is 15.0 percent at tt and 85 C (vdda 1.58 V, vddd 1.08 V) and 11.0 percent low at tt and 0 C (vdda 1.42 V, vddd 1.32 V). The figures outside the row come from the rssi bench by signoff sim on commit 6972f34, with nominal devices where no samples are named; those while cal_done is low come from chip_cal_ramp's deck with a 1 us ramp in ngspice (0.62 to 0.67 uA, samples 1 and 5 at 1.58 V). All of them simulate the drawn blocks from their extractions and dcr from its schematic.

Light that steps on faster than the loop settles is not covered by the rows. In the long records outside CI (the bright-light records in doc/, each naming its commit, run before the last changes to the clamps and the bias line), a step from the dark to 0 to 200 uA opened the eye about 0 V after 1.02 us at tt and not within 1.4 us at ss_hot, and every step overstressed a MOS device before the loop caught up. An eye of 0 to 1 mA, and a power-up under 1 mA, also exceeded the stress limits. Keep the average light within 0.5 mA and let it change slowly against the loop's corner.

The eye about 0 V is the opening at a fixed threshold of 0 V differential: twice the smaller of the least '1' and minus the greatest '0' at the best phase, and the share of the unit interval over which every '1' stays above 0 V and every '0' below it. Its rows, the transimpedance, bandwidth and low-frequency corner under light, the loop's phase margin, the noise with 10 uA of light, the dark offset with the DAC at either end, the rssi error and the stress under light are in the table below.

Performance
-----------

The table below holds every row of the specification and of the project's own rows, with the worst figure at each corner. Where a row is held over several photodiode capacitances or mismatch samples, each corner shows the value that decides the row there. The Source column says where each figure comes from:

- extracted blocks: the whole receiver, or the comparator with the output stage that drives it, with the seven drawn blocks (tia_core, cmp_preamp, strongarm, clkgate, idac, postamp and outbuf) simulated from their capacitance extractions and the others (bias, ls_coil, ref_lpf, inbuf and dcr) from their schematics with estimated wire loads;
- extracted layout: the drawn gain stage alone, from its extraction;
- model: the Python model of the front end, fitted at that corner to block simulations with the drawn blocks extracted;
- RTL in Icarus: the trim logic's own testbench;
- routed logic: the trim logic routed by the OpenROAD flow for the sg13g2 cells, timed with the slow and fast Liberty corners and a 5 percent derate.

The noise figures are estimated from .noise. ngspice has no periodic noise analysis and its devices are silent in transient, so no noise comes from a clocked or transient run.

.. include:: datasheet_results.rst

Transimpedance and noise
------------------------

.. image:: plots/zt_corners.png

.. image:: plots/noise_spectrum.png

The noise is the input-referred current density from .noise with a 600 fF photodiode. Its rms over 10 MHz to 1.4 GHz is the noise row of the table.

Eye and sensitivity
-------------------

The eye below is a PRBS7 pattern at 20 uA peak-to-peak and 2.5 Gb/s through the whole circuit, with the trim logic running through d_cosim, at the corner with the least vertical opening.

.. image:: plots/eye_worst.png

The sensitivity curve is from the model. It adds the output noise from .noise to the eye of a long PRBS record and gives the bit error ratio against peak-to-peak input current. Its page, with the input current for a bit error ratio of 1e-12, is the sensitivity record (doc/sensitivity.rst).

.. image:: plots/sensitivity.png

Layout
------

Seven leaf blocks are drawn, each checked alone by DRC, LVS and its own row, and simulated from its capacitance extraction in every bench of the whole receiver.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Area (um2)
     - Row on the block alone
   * - tia_core
     - 134.4 x 101.5
     - 13642
     - core_pm, main loop phase margin at least 45 deg
   * - cmp_preamp
     - 208.0 x 339.9
     - 70691
     - preamp_gain, at least 8 at every corner
   * - strongarm with clkgate
     - 49.3 x 71.7 and 49.5 x 35.0
     - 3536 and 1732
     - latch_decision, at most 1 ns at ss_cold with 1 mV, not met: 2.459 ns drawn, 1.472 ns on the schematics
   * - idac
     - 84.7 x 58.0
     - 4915
     - dac_steps, largest step error at most 0.5 LSB
   * - postamp with outbuf
     - 96.6 x 38.4 and 96.6 x 37.8
     - 3712 and 3656
     - postamp_bw, bandwidth into 100 ohm at least 4 GHz

The coil, the bias, the reference filter, the input buffer, the rejection loop and the logic are not drawn. With wire resistance extracted as well in every drawn block and the gain stage's npn wiring counted on the drawing, the loop gain falls at most 3.0 percent at ss_hot and ss_cold, and the bandwidth 4.9 to 7.1 percent, more than the 5 percent that the drawing aims at (the wiring resistance record, from the layouts' extractions, on commit c5f7256).

.. image:: plots/tia_core_layout.png

.. image:: plots/cmp_preamp_layout.png

.. image:: plots/idac_layout.png

.. image:: plots/strongarm_layout.png

.. image:: plots/clkgate_layout.png

.. image:: plots/postamp_layout.png

.. image:: plots/outbuf_layout.png

Reproducing the figures
-----------------------

``bash .ci/run`` builds everything, runs the tests and signs off every configuration. ``make datasheet RUN="..."`` then writes the table and the plots of this page from that run's folder, build/signoff. The long records (the PRBS record, the sensitivity sweep and the calibration over many mismatch draws) are make targets, described in the README.
