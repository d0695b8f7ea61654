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

Every figure below comes from the clean-clone `.ci/run` of 2026-12-23 (signoff run of
signoff/laotaperosc.toml), on the extracted pair, tail and bank (capacitance only) with
the buffer and sequencer as schematics. The ladder Q comes from the ideal RLGC ladder,
the phase noise from Leeson's formula on .noise of the extracted open-loop core (an
estimate, because ngspice has no periodic noise analysis), and the sequencer's rows
from its RTL bench in Icarus and the routed flow. The trim figures use
`laotaperosc/shipped_model.json`, made from the same extraction at typical.
doc/datasheet.md gives the same rows with their views, generated from that run.

| row | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| range_high (code 0) | at least 15.6 GHz | 15.765 | 15.687 | 15.882 | tune |
| range_low (code 31) | at most 14.4 GHz | 14.057 | 13.818 | 14.322 | tune |
| trimmed | at most 0.5 % | 0.142 | 0.025 | 0.106 | trim |
| trimmed_mismatch (8 samples at tt) | at most 0.5 % | 0.163 worst | | | trim |
| untrimmed (stretch, no limit) | reported | 0.52 % | 1.64 % | 0.79 % | trim |
| swing | at least 300 mV | 539 | 506 | 544 | wake |
| settle | at most 20 ns | 12.51 | 12.77 | 13.11 | wake |
| ready | at most 24 ns | 19.98 | 19.98 | 19.99 | wake |
| ready_after_settle | at least 0 ns | 7.47 | 7.20 | 6.88 | wake |
| lo_typical, lo_corners | 14.4 to 15.6 GHz | 14.937 | 14.780 | 15.127 | wake |
| active_power | at most 14 mW | 5.04 | | | wake |
| powerdown | at most 2 uA | | | 0.88 | sleep |
| startup (code 31) | at least 2 | 2.47 | 2.12 | 2.56 | openloop |
| ladder_q | at least 1.3 | 1.46 | | | ladder |
| phase_noise (1 MHz, estimate) | at most -95 dBc/Hz | -100.17 | -100.61 | -98.99 | pnoise |
| phase_noise_stretch | at most -100 dBc/Hz | -100.17 | -100.61 | -98.99 (missed) | pnoise |
| taper_gain (stretch) | at least 3 dB | 0.30 | 0.33 | 0.28 (all missed) | pnoise |
| model_agreement | at most 0.2 % | 0.227 (open) | 0.292 (open) | 0.178 | model |
| seq_bench, seq_reset | 0 failures, 0 unknown outputs | 0, 0 | | | seqtb |
| seq_setup_slow, seq_hold_slow | at least 0 ns | 2.245, 0.244 | | | seqflow |
| seq_setup_fast, seq_hold_fast | at least 0 ns | 2.800, 0.114 | | | seqflow |
| seq_routed | 0 violations | 0 | | | seqflow |

The sequencer's slacks are timed at the flow's own slow and fast Liberty corners with a
5% derate, and are listed at tt because no macro corner bears on them. The loaded Q
ratios, for information, are 1.131 at the reference code and 1.102 at code 31 (ladder
bench with the extracted loads). The wake bench also prints the start seed 1 ns after
core_en (26.4, 1.9 and 18.0 mV at tt, slow and fast) and the buffer gain (0.567 to
0.575). The model's error is a slope across the range, which the one-point fit can't
take up, and the row stays open (see the design notes, Frequency model). That CI run
stepped the model bench at 1 ps. The committed bench steps at 1.5 ps to shorten CI, and
its `signoff sim` runs read 0.240, 0.306 and 0.192%.

The drawn cells have their own rows, the project's and not the specification's, each
with DRC and LVS of its layout (signoff run of each cell's configuration in the same
clean clone on 2026-12-23, extracted):

| cell | row | tt | slow | fast | bench |
|---|---|---|---|---|---|
| swo_pair | g_neg_ms, at least 3.5 mS | 4.33 | 3.94 | 4.53 | pair_ac |
| swo_tail | tail_ma, 1.0 to 1.6 mA | 1.28 | 1.10 | 1.46 | tail_dc |
| swo_bank | c_full_ff, 85 to 125 fF | 108.8 | 122.3 | 95.1 | bank_ac |

doc/img holds a picture of each drawn cell, written by `make layout-png`
(scripts/layout_png.py, with KLayout) from the built GDS, and the datasheet's plots,
written by `make plots` (scripts/make_plots.py) from the CI run above.

## Use

The project needs the EDA tools of this machine (ngspice 45, xschem, Magic, KLayout and
its Python module, Yosys with read_slang, Icarus, OpenROAD with OpenROAD-flow-scripts in
`$FLOW_HOME`), the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff` command, which
judges every row. Only its last line `SIGNOFF PASS` is signed off. `make deps` installs
pytest, NumPy and matplotlib from PyPI.

    make wake     # builds the netlists and layouts, runs the macro's wake at typical (12 min in the CI run)
    make test     # installs pytest and runs the tests

`make signoff` runs the whole sign-off (the macro and the three drawn cells), and
`.ci/run` runs the build, the tests and the sign-off, and prints the open rows.
`make datasheet RUN="name of the run"` and `make plots RUN="name of the run"` write
doc/datasheet.md and its plots from a finished sign-off run in build/signoff. Longer
runs stay outside CI: `make crossings`, `make wake-mismatch` and `make wake-reltol`,
whose results (on the schematic core, before it was drawn) are in doc/design_notes.md.

The last clean-clone `.ci/run` with an empty HOME (commit 88ac3e5, 8 cores) took 103
minutes to the macro's verdict, 52 for its rows and 46 for its planted faults, and
stopped there because the bank fault was not yet listed as open, so the drawn cells'
configurations ran afterwards in the same clone (about 2 minutes each, all PASS). The
model bench was its longest job (27 minutes a corner), and its planted fault reruns it
on two cores. The committed bench steps at 1.5 ps and took 19 minutes a corner under
`signoff sim`, which puts a whole run at about 85 minutes (estimated, not run), against
the 30 minutes the specification aims for.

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
