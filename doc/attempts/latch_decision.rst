Latch decision time (latch_decision)
====================================

The row asks for at most 1 ns at ss_cold from the clock gate's input edge to a full latch output, with 1 mV at
the latch input. It is judged by the latch_decision testbench of the strongarm configuration, on the extracted
strongarm and clkgate.

The testbench runs the comparator's own front end (bias, post-amplifier, output stage and cmp_preamp, as in
the cmp_offset testbench) with a balanced input, so that the preamplifier sets the latch's common mode at
each corner. At ss_cold that is 0.626 V when the clock starts at 250 ns (0.628 V at 240 ns with the latch
clock stopped). This is well below the 1.23 V that the preamplifier's comment gives for a fully steered pair at
ff_cold. The 1 mV is added in series with the preamplifier's outputs, and its sign is turned in every reset.
The decision is the time from clk_buf rising through half of vddl to the falling one of q and qb crossing half
of vddl. The worst of five decisions is the figure, after a first one that sets the held state.

Out of reach on the schematic
-----------------------------

The schematics alone miss the row, with 1.472 ns at ss_cold. The time splits as follows, from the same front
end with inner nodes probed (the third decision at ss_cold, qb falling, 20 ps steps):

.. list-table::
   :header-rows: 1

   * - Step
     - Schematic (ps)
     - Attempt 3 (ps)
   * - clk_buf to gclk, clock gate
     - 434
     - 733
   * - gclk to set, StrongARM and output inverter
     - 788
     - 1415
   * - set to qb, SR latch into its 55 fF hold capacitor
     - 262
     - 318
   * - Total
     - 1484
     - 2465

The clock gate's slow edges and the latch's low input common mode are deliberate parts of the design (their
reasons are in the schematics' comments). So no layout alone can bring the figure under 1 ns. A change that
could (faster clock gate edges, a smaller hold capacitor, a higher latch common mode) would move the kick and
stress margins that those comments protect, and the whole receiver's rows, so it was not made here.

Attempts
--------

Each attempt was run with ``signoff sim signoff/strongarm.toml latch_decision --corner ss_cold -j 1``. The
three attempts ran an earlier form of the testbench, which started the clock at 160 ns with 20 ps steps, while
the preamplifier's outputs were still settling (0.687 V common mode). The testbench as committed starts at
250 ns with 50 ps steps. It gives 2.459 ns for attempt 3 (2.465 ns with 20 ps steps) and 1.472 ns for the
schematics.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Layout
     - t_decide_ns at ss_cold
   * - 1
     - First cut. Rows of kit devices with M3 tracks in channels between them, M2 stubs up and M4 stubs
       down. Pairs common-centroid with dummies, the third pair row in the opposite order, shields around
       every pair of tracks, and spines at the outer edge.
     - 2.740
   * - 2
     - Gate taps beside the source strip wherever the tap sat over a strip, which keeps each gate's stub
       clear of its drain's. Signal tracks 0.3 um wide at a 0.6 um gap, a vss shield between outm and outp in
       every channel, and the output spines moved in to the rows that they pass.
     - 2.522
   * - 3
     - As attempt 2, with via2 and via3 stacked only at the lower end of each strip instead of along it.
     - 2.496

The best figure is 2.459 ns at ss_cold, from attempt 3 in the committed testbench, which is the layout that is
kept. The layout adds about 1 ns to the schematic's 1.47 ns. Most of it comes from wiring of the same size as the device
capacitance on the nodes that the design already loads on purpose. The extraction of attempt 3 gives about
31 fF on each latch output, 7 fF of it between outm and outp, and 11 to 20 fF on the clock gate's slowed
nodes. A denser drawing with shared diffusion and local wiring in place of channel tracks could recover part
of that, but not the 0.5 ns that the schematic misses by.

The clock gate was changed afterwards for a stress limit of the whole receiver, not for this row: ckd's capacitor
is four times as long and the channel's tracks are reordered so that en and ckb do not run beside ckd. The row
then gives 2.452 ns at ss_cold (signoff sim signoff/strongarm.toml latch_decision at ss_cold), and that is the
best figure on the pending list.
