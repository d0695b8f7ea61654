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

The core is closed at every corner on schematics. The drawing of the pair, tail and
bank, the model with phase noise, the sequencer's sign-off benches and the datasheet
are not done yet, and the rows still open are listed in `signoff/pending`.

## Results

Every figure below comes from the sign-off run of signoff/laotaperosc.toml on
schematics with estimated wire loads (no layout is drawn yet), except the ladder Q,
which is the ideal RLGC ladder, and the wake rows, which come from `signoff sim
signoff/laotaperosc.toml wake` after the wake bench was shortened (the same deck
otherwise). The trim figures use `laotaperosc/shipped_model.json`.

| row | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| range_high (code 0) | at least 15.6 GHz | 15.822 | 15.846 | 15.849 | tune |
| range_low (code 31) | at most 14.4 GHz | 14.084 | 13.955 | 14.254 | tune |
| trimmed | at most 0.5 % | 0.099 | 0.173 | 0.075 | trim |
| trimmed_mismatch (8 samples at tt) | at most 0.5 % | 0.150 worst | | | trim |
| untrimmed | reported | 0.65 % | 1.06 % | 0.07 % | trim |
| swing | at least 300 mV | 555 | 517 | 559 | wake |
| settle | at most 20 ns | 12.41 | 12.49 | 12.70 | wake |
| ready | at most 24 ns | 19.98 | 19.98 | 19.99 | wake |
| ready_after_settle | at least 0 ns | 7.57 | 7.48 | 7.28 | wake |
| lo_typical, lo_corners | 14.4 to 15.6 GHz | 14.921 | 14.863 | 15.022 | wake |
| active_power | at most 14 mW | 5.03 | | | wake |
| powerdown | at most 2 uA | | | 0.73 | sleep |
| startup (code 31) | at least 2 | 2.74 | 2.26 | 2.88 | openloop |
| ladder_q | at least 1.3 | 1.46 | | | ladder |

The loaded Q ratios, for information, are 1.210 at the reference code and 1.176 at code
31 (ladder bench). The wake bench also prints the start seed 1 ns after core_en (89,
15 and 41 mV at tt, slow and fast) and the buffer gain (0.567 to 0.575). Phase noise,
model agreement and the sequencer's sign-off benches are not built yet.

## Use

The project needs the EDA tools of this machine (ngspice 45, xschem, Yosys with
read_slang, Icarus), the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff` command,
which judges every row. Only its last line `SIGNOFF PASS` is signed off.

    make wake     # builds the netlists and runs the macro's wake at typical, with its figures
    make test     # installs pytest and runs the tests

`make signoff` runs the whole sign-off, and `.ci/run` runs the build, the tests, the
sign-off and prints the open rows. Longer runs stay outside CI: `make crossings`,
`make wake-mismatch` and `make wake-reltol`, whose results are in
doc/design_notes.md. `.ci/run` took 1154 s on a clean clone with an empty HOME on 8 cores, which
were shared with other work at the time (its own print).

## Layout of the sources

| folder | contents |
|---|---|
| cells | xschem leaf cells: swo_pair, swo_tail, swo_bank, swo_buf |
| spice | levels above the leaves, the bench fixtures and the generated ladders |
| rtl, tb | the sequencer and its Icarus testbench |
| benches | ngspice decks and their measurement scripts |
| laotaperosc | line math, measurements, frequency model and trim procedure |
| scripts | generators (ladders, model, sequencer netlist) |
| sweeps | configurations for the crossing, mismatch and reltol runs outside CI |
| doc | design review and design notes |
