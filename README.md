# saccade-rx

saccade-rx is a 2.5 Gb/s optical-receiver transimpedance front end, built as IP on IHP SG13G2 (ihp-sg13g2). It turns the photocurrent of an external photodiode of 600 fF to 1.2 pF into a differential voltage on a 100 ohm load, and trims its own output offset at power-up.

The gain stage is a common-emitter npn13G2 with an rppd feedback resistor. Its load is an sg13_lv PMOS current source with a small coil in its source, which the PMOS presents as ro in series with Ls(1 + gm ro), so a coil of 1.5 nH acts as a much larger one (inductance-enhanced active shunt peaking, after Oh and Lee, "An Inductance Enhancement Technique and Its Application to a Shunt-Peaked 2.5 Gb/s Transimpedance Amplifier Design", section III). A replica of the stage, low-passed near 10 MHz, is the reference that makes the signal differential. A post-amplifier and emitter followers drive the load. At power-up a successive-approximation loop in SystemVerilog steps a 6-bit current DAC between the inputs of the two stages until a comparator across the outputs reads no offset.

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
```

## Ports

| Port | Direction | Supply | Use |
|---|---|---|---|
| iin | input | vdda | Photodiode current through the 10 ohm bond |
| outp, outn | output | vdda | Differential output into 100 ohm; light drives outp above outn |
| cal_done | output | vddl | High once the offset trim has finished |
| clk | input | vddd | 100 MHz clock |
| rst_n | input | vddd | Active-low reset; the trim starts when it is released |
| ibias | input | vdda | 100 uA bias current into the IP |
| vdda | supply | | 1.5 V (1.42 to 1.58 V), analog blocks |
| vddd | supply | | 1.2 V (1.08 to 1.32 V), feeds the local rail vddl of the latch, the DAC switches and the logic |
| vss | ground | | |

## Results

RESULTS_TABLE

## Tools

You need the `signoff` command, the project's sign-off tool, on your PATH. It runs the benches at every corner and judges each figure against the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list of open items in `signoff/pending`, which the test command prints.

The machine must also provide ngspice 45 with XSPICE and d_cosim, Icarus Verilog, and the ihp-sg13g2 PDK under `$PDK_ROOT`. The set-up step installs the Debian and Python packages (numpy, scipy, scikit-rf, pytest, matplotlib) that the scripts use.

## Use

Two commands do all the set-up on a fresh machine:

```
make main    # typical-corner eye and trim, with their plots in doc/plots
make test    # pytest of the measurement scripts, then signoff run on each configuration in signoff/
```

CI runs `bash .ci/run`, which calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | One SPICE subcircuit a block |
| rtl/ | The trim logic, sar_cal.sv |
| benches/ | ngspice testbenches |
| measure/ | Post scripts that turn bench output into figures |
| tests/ | pytest tests of the post scripts, with their inputs in tests/cases/ |
| signoff/ | Sign-off configurations, the specification's limits and the pending list |
| doc/ | Design review, failure log and plots |
