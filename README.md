# laotaperosc

laotaperosc is a power-gated 15 GHz local-oscillator hard macro on IHP SG13G2 for a
duty-cycled wearable radar. The core is a quarter-wave standing-wave oscillator whose
differential line is tapered along the standing wave at a constant 25 ohm (Andress and
Ham, "Standing Wave Oscillators Utilizing Wave-Adaptive Tapered Transmission Lines",
IEEE JSSC, March 2005, Sections IV and V). A complementary cross-coupled pair drives the
line, a 5-bit capacitor bank trims the frequency, a source follower drives the mixer and
a small sequencer wakes the macro from one EN edge.

```
 IREF ->[swo_tail]--TAIL, VBN, NS-->[swo_pair]==LP/LN==[swo_line, 90 deg tapered ladder]==short
          ^  ^  ^   NB                    ||
          |  |  |    |                [swo_bank] <- CODE0..CODE4
          |  |  |    |                    ||
          |  |  |    +--------------->[swo_buf] ==> LOP/LON -> mixer
 CLK, RSTN, EN ->[swo_seq]-> bias_en, bias_hold, core_en, READY
```

The pair is a class-C core. Its PMOS half is cross-coupled at DC and sets the line's
common mode. Its NMOS gates take the opposite line end through cap_cmim and sit on
VBN through poly resistors, so the NMOS pair and the tail keep their headroom at the
slow corner. During the bias phase a one-sided start sink pulls the line's common mode
down, and releasing it at core_en seeds the oscillation.

The pair, tail and bank are drawn (layout/swo_cells.tcl), and every row of the macro is
judged on their extracted netlists with the buffer and the sequencer as schematics. The
sequencer is also placed and routed by the kit's stock OpenROAD flow. doc/datasheet.md
gives every row with its least, typical and greatest value over the corners, the view
and the run, and its plots. The rows still open are listed in `signoff/pending`.

## Results

Every figure below comes from the sign-off run of signoff/laotaperosc.toml on the
extracted pair, tail and bank (capacitance only) with the buffer and sequencer as
schematics, except the ladder Q, which is the ideal RLGC ladder. The trim figures use
`laotaperosc/shipped_model.json`, made from the same extraction at typical.

| row | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| range_high (code 0) | at least 15.6 GHz | 15.765 | 15.685 | 15.882 | tune |
| range_low (code 31) | at most 14.4 GHz | 14.057 | 13.817 | 14.322 | tune |
| trimmed | at most 0.5 % | 0.143 | 0.026 | 0.107 | trim |
| trimmed_mismatch (8 samples at tt) | at most 0.5 % | 0.160 worst | | | trim |
| untrimmed | reported | 0.52 % | 1.64 % | 0.79 % | trim |
| swing | at least 300 mV | 539 | 506 | 544 | wake |
| settle | at most 20 ns | 12.51 | 12.71 | 13.12 | wake |
| ready | at most 24 ns | 19.98 | 19.98 | 19.99 | wake |
| ready_after_settle | at least 0 ns | 7.47 | 7.27 | 6.87 | wake |
| lo_typical, lo_corners | 14.4 to 15.6 GHz | 14.937 | 14.780 | 15.127 | wake |
| active_power | at most 14 mW | 5.04 | | | wake |
| powerdown | at most 2 uA | | | 0.77 | sleep |
| startup (code 31) | at least 2 | 2.47 | 2.12 | 2.56 | openloop |
| ladder_q | at least 1.3 | 1.46 | | | ladder |

The loaded Q ratios, for information, are 1.131 at the reference code and 1.102 at code
31 (ladder bench with the extracted loads). The wake bench also prints the start seed 1
ns after core_en (26.9, 2.2 and 18.0 mV at tt, slow and fast) and the buffer gain (0.567
to 0.575). Phase noise, model agreement and the sequencer's sign-off benches are not
built yet.

The drawn cells have their own rows, the project's and not the specification's, each
with DRC and LVS of its layout (signoff run of each configuration, extracted):

| cell | row | tt | slow | fast | bench |
|---|---|---|---|---|---|
| swo_pair | g_neg_ms, at least 3.5 mS | 4.33 | 3.94 | 4.53 | pair_ac |
| swo_tail | tail_ma, 1.0 to 1.6 mA | 1.28 | 1.10 | 1.46 | tail_dc |
| swo_bank | c_full_ff, 85 to 125 fF | 108.8 | 122.3 | 95.1 | bank_ac |

doc/img holds a picture of each drawn cell, written by `make layout-png`
(scripts/layout_png.py, with KLayout) from the built GDS.

## Use

The project needs the EDA tools of this machine (ngspice 45, xschem, Magic, KLayout and
its Python module, Yosys with read_slang, Icarus, OpenROAD with OpenROAD-flow-scripts in
`$FLOW_HOME`), the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff` command, which
judges every row. Only its last line `SIGNOFF PASS` is signed off. `make deps` installs
pytest, NumPy and matplotlib from PyPI.

    make wake     # builds the netlists and layouts, runs the macro's wake at typical (12 min in the CI run)
    make test     # installs pytest and runs the tests

`make signoff` runs the whole sign-off (the macro and the three drawn cells), and
`.ci/run` runs the build, the tests and the sign-off, and prints the open rows. Longer
runs stay outside CI: `make crossings`, `make wake-mismatch` and `make wake-reltol`,
whose results (on the schematic core, before it was drawn) are in doc/design_notes.md.
`.ci/run` on a clean clone with an empty HOME printed "CI wall time: 1744 s" on 8
cores (extracted core), against the 20 minutes the work aimed for; the macro's
sign-off took 1605 s of it. Its jobs took 15 minutes a corner for tune, 12 for wake
and 7 to 8 for each of the eleven trim runs, about 165 core-minutes in all, so on a
2-core machine the run is estimated at about 90 minutes (not run there).

## Layout of the sources

| folder | contents |
|---|---|
| cells | xschem leaf cells: swo_pair, swo_tail, swo_bank, swo_buf |
| layout | the Magic script that draws swo_pair, swo_tail and swo_bank |
| spice | levels above the leaves, the bench fixtures and the generated ladders |
| rtl, tb | the sequencer and its Icarus testbench |
| flow | the stock OpenROAD flow's set-up for the sequencer (configuration, SDC, tracks, routing layers) |
| benches | ngspice decks and their measurement scripts |
| laotaperosc | line math, measurements, block loads, frequency model, phase-noise estimate and trim procedure |
| scripts | generators (ladders, model, sequencer netlist, datasheet, plots), the GDS resistor-layer fix and the layout pictures |
| signoff | sign-off configurations of the macro and of each drawn cell, the copy of the locked limits, the open rows, and in drawn/ the corners the cell configurations share |
| sweeps | configurations for the crossing, mismatch and reltol runs outside CI |
| doc | datasheet, design review, design notes, plots and layout pictures |
