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
build merges the parallel fingers of each extracted device (scripts/merge_fingers.py),
which gives the per-finger frequency in a third of the time, and the sign-off simulates
the merged netlists. The
sequencer is also placed and routed by the kit's stock OpenROAD flow. doc/datasheet.md
gives every row with its least, typical and greatest value over the corners, the view
and the run, and its plots. The rows still open are listed in `signoff/pending`.

## Results

Every figure below comes from the clean-clone `.ci/run` of commit a0bd585 on 2026-12-23
(signoff run of signoff/laotaperosc.toml), on the extracted pair, tail and bank
(capacitance only, parallel fingers merged) with the buffer and sequencer as schematics.
The ladder Q comes from the ideal RLGC ladder, the phase noise from Leeson's formula on
.noise of the extracted open-loop core (an estimate, because ngspice has no periodic
noise analysis), and the sequencer's rows from its RTL bench in Icarus and the routed
flow. The estimate leaves out the tail current's low-frequency noise, which is common
mode in the open-loop core but moves the frequency of the running core. Counted through
that frequency pushing, it alone takes the phase noise at 1 MHz past the -95 dBc/Hz
limit at tt and fast. The trim figures use `laotaperosc/shipped_model.json`, made from
the same extraction at typical. doc/datasheet.md gives the same rows with their views,
generated from that run.

| row | limit | tt | slow | slow_hot | fast | bench |
|---|---|---|---|---|---|---|
| range_high (code 0) | at least 15.6 GHz | 15.824 | 15.762 | 15.778 | 15.939 | tune |
| range_low (code 31) | at most 14.4 GHz | 13.993 | 13.763 | 13.777 | 14.265 | tune |
| trimmed | at most 0.5 % | 0.169 | 0.189 | 0.299 | 0.033 | trim |
| trimmed_mismatch (8 samples at tt) | at most 0.5 % | 0.203 worst | | | | trim |
| untrimmed (stretch, no limit) | reported | 0.57 % | 1.59 % | 1.48 % | 0.77 % | trim |
| swing | at least 300 mV | 562 | 521 | 480 | 573 | wake |
| settle | at most 20 ns | 12.40 | 13.13 | 13.24 | 12.46 | wake |
| ready | at most 24 ns | 19.98 | 19.98 | 19.97 | 19.99 | wake |
| ready_after_settle | at least 0 ns | 7.59 | 6.85 | 6.73 | 7.53 | wake |
| lo_typical, lo_corners | 14.4 to 15.6 GHz | 14.914 | 14.754 | 14.772 | 15.115 | wake |
| active_power | at most 14 mW | 5.52 | | | | wake |
| powerdown | at most 2 uA | | | | 0.92 at the reference code; higher codes leak more | sleep |
| startup (code 31) | at least 2 | 2.86 | 2.43 | 2.08 | 2.99 | openloop |
| ladder_q | at least 1.3 | 1.46 | | | | ladder |
| phase_noise (1 MHz, estimate) | at most -95 dBc/Hz | -99.74 | -100.26 | -99.27 | -98.65 | pnoise |
| phase_noise_stretch | at most -100 dBc/Hz | -99.74 (missed) | -100.26 | -99.27 (missed) | -98.65 (missed) | pnoise |
| taper_gain (stretch) | at least 3 dB | 0.19 | 0.20 | 0.22 | 0.18 (all missed) | pnoise |
| model_agreement | at most 0.2 % | 0.225 (open) | 0.265 (open) | 0.240 (open) | 0.192 | model |
| seq_bench, seq_reset | 0 failures, 0 unknown outputs | 0, 0 | | | | seqtb |
| seq_setup_slow, seq_hold_slow | at least 0 ns | 2.245, 0.244 | | | | seqflow |
| seq_setup_fast, seq_hold_fast | at least 0 ns | 2.800, 0.114 | | | | seqflow |
| seq_routed | 0 violations | 0 | | | | seqflow |

The sequencer's slacks are timed at the flow's own slow and fast Liberty corners with a
5% derate, and are listed at tt because no macro corner bears on them. Every frequency
is read over the last 3 ns of a settled oscillation and corrected for the trapezoidal
step, and the tune, trim and pnoise benches print its drift against 5 ns earlier (at
most 0.0021% in this run). The loaded Q ratios against uniform configuration 3, for
information, are 1.098 at the reference code and 1.071 at code 31 (ladder bench with the
extracted loads). Loaded at the oscillation frequency, uniform configurations 4 and 5
have a higher Q than the tapered ladder. The wake also prints the start seed 1 ns after
core_en (21.2, 1.42, 1.14 and 26.0 mV at tt, slow, slow_hot and fast) and the buffer
gain (0.552 to 0.563). The model's error is a slope across the range, which the
one-point fit can't take up, and the row stays open (see the design notes, Frequency
model).

The range ends were re-centred for the two crossings that move them most, which
signoff/laotaperosc_crossings.toml runs on every landing with the specification's range
and start-up limits (same run):

| crossing | code 0 (GHz) | code 31 (GHz) | loop gain |
|---|---|---|---|
| ss MOS, bcs passives, 1.32 V, 85 C | 16.000 | 14.329 | 2.92 |
| ff MOS, wcs passives, 1.08 V, 0 C | 15.670 | 13.685 | 2.66 |

The drawn cells have their own rows, the project's and not the specification's, each
with DRC and LVS of its layout (signoff run of each cell's configuration in the same
clean clone, extracted):

| cell | row | tt | slow | fast | bench |
|---|---|---|---|---|---|
| swo_pair | g_neg_ms, at least 3.5 mS | 5.81 | 5.16 | 6.15 | pair_ac |
| swo_tail | tail_ma, 1.3 to 2.1 mA | 1.74 | 1.44 | 1.99 | tail_dc |
| swo_bank | c_full_ff, 98 to 145 fF | 125.1 | 140.9 | 109.3 | bank_ac |

doc/img holds a picture of each drawn cell, written by `make layout-png`
(scripts/layout_png.py, with KLayout) from the built GDS, and the datasheet's plots,
written by `make plots` (scripts/make_plots.py) from the CI run above.

## Use

The project needs the EDA tools of this machine (ngspice 45, xschem, Magic, KLayout and
its Python module, Yosys with read_slang, Icarus, OpenROAD with OpenROAD-flow-scripts in
`$FLOW_HOME`), the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff` command, which
judges every row. Only its last line `SIGNOFF PASS` is signed off. `make deps` installs
pytest, NumPy and matplotlib from PyPI.

    make wake     # builds the netlists and layouts, runs the macro's wake at typical (about 2 CPU-minutes)
    make test     # installs pytest and runs the tests

`make signoff` runs the whole sign-off (the macro, its range-end crossings and the three
drawn cells), and `.ci/run` runs the build, the tests and the sign-off, prints the open
rows, and ends with its wall time and its user and system CPU time.
`make datasheet RUN="name of the run"` and `make plots RUN="name of the run"` write
doc/datasheet.md and its plots from a finished sign-off run in build/signoff. Longer
runs stay outside CI: `make crossings`, `make wake-mismatch` and `make wake-reltol`,
whose results are in doc/design_notes.md.

The clean-clone `.ci/run` of commit a0bd585 with an empty HOME on 8 cores passed and
printed "CI wall time: 1178 s, user 81.9 min, system 0.8 min". A second one, of commit
96f19b1 with the same benches and equal figures, passed and printed "CI wall time:
1587 s, user 109.2 min, system 1.0 min", over the 100 CPU-minutes allowed, so the cost
stays open in `signoff/pending` (ci_cpu_time). On a 2-core machine such a run is
estimated at 45 to 60 minutes (not run there).

## Layout of the sources

| folder | contents |
|---|---|
| cells | xschem leaf cells: swo_pair, swo_tail, swo_bank, swo_buf |
| layout | the Magic script that draws swo_pair, swo_tail and swo_bank, and the configuration of their per-finger extraction |
| spice | levels above the leaves, the bench fixtures and the generated ladders |
| rtl, tb | the sequencer and its Icarus testbench |
| flow | the stock OpenROAD flow's set-up for the sequencer (configuration, SDC, tracks, routing layers) |
| benches | ngspice decks and their measurement scripts |
| laotaperosc | line math, measurements, block loads, frequency model, phase-noise estimate and trim procedure |
| scripts | generators (ladders, model, sequencer netlist, datasheet, plots), the finger merge of the extraction, the GDS resistor-layer fix and the layout pictures |
| signoff | sign-off configurations of the macro, of its two range-end crossings and of each drawn cell, the copy of the locked limits, the open rows, in drawn/ the corners the cell configurations share and in macro/ the drawn cells and crossing corners the macro's configurations share |
| sweeps | configurations for the crossing, mismatch and reltol runs outside CI |
| doc | datasheet, design review, design notes, plots and layout pictures |
