# laotaperosc

laotaperosc is a power-gated 15 GHz local-oscillator hard macro on IHP SG13G2 for a
duty-cycled wearable radar. The core is a quarter-wave standing-wave oscillator whose
differential line is tapered along the standing wave at a constant 25 ohm (Andress and
Ham, "Standing Wave Oscillators Utilizing Wave-Adaptive Tapered Transmission Lines",
IEEE JSSC, March 2005, Sections IV and V). A complementary cross-coupled pair drives the
line, a 5-bit capacitor bank trims the frequency, a source follower drives the mixer and
a small sequencer wakes the macro from one EN edge.

```
 IREF ->[swo_tail]--TAIL-->[swo_pair]==LP/LN==[swo_line, 90 deg tapered ladder]==short
          ^    ^    NB        ^   ||
          |    |     |    CORE_EN [swo_bank] <- CODE0..CODE4
          |    |     |            ||
          |    |     +------->[swo_buf] ==> LOP/LON -> mixer
 CLK, RSTN, EN ->[swo_seq]-> bias_en, core_en, READY
```

This is the first cut. Every block is in as schematic transistors, nothing is drawn yet,
and the typical corner is closed. The slow corner does not start reliably yet, and the
rows still open are listed in `signoff/pending`.

## Results

All figures come from `signoff run signoff/laotaperosc.toml` on schematics with
estimated wire loads (no extracted layout yet), except the ladder Q, which is the ideal
RLGC ladder. The model and trim figures use `laotaperosc/shipped_model.json`.

| row | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| range_high (code 0) | at least 15.6 GHz | 15.78 | 15.86 | 15.68 | tune |
| range_low (code 31) | at most 14.4 GHz | 14.26 | 14.14 | 14.29 | tune |
| trimmed | at most 0.5 % | 0.06 | 0.11 | 0.01 | trim |
| trimmed_mismatch (8 samples) | at most 0.5 % | 0.11 worst | | | trim |
| untrimmed | reported | 0.27 % | 0.11 % | 0.01 % | trim |
| swing | at least 300 mV | 310 | not started | 411 | wake |
| settle | at most 20 ns | 11.2 | not started | 9.6 | wake |
| ready | at most 24 ns | 19.99 | | 19.99 | wake |
| lo_typical, lo_corners | 14.4 to 15.6 GHz | 15.044 | not started | 15.000 | wake |
| active_power | at most 14 mW | 2.40 | | | wake |
| powerdown | at most 2 uA | | | 0.76 | sleep |
| startup (code 31) | at least 2 | 2.57 | 0.86 | 3.27 | openloop |
| ladder_q | at least 1.3 | 1.46 | | | ladder |

The loaded Q ratios, for information, are 1.24 at the reference code and 1.20 at code
31 (ladder bench). Phase noise, model agreement and the sequencer's flow are not built
yet.

## Use

The project needs the EDA tools of this machine (ngspice 45, xschem, Yosys with
read_slang, Icarus), the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff` command,
which judges every row. Only its last line `SIGNOFF PASS` is signed off.

    make wake     # builds the netlists and runs the macro's wake at typical, with its figures
    make test     # installs pytest and runs the tests

`make signoff` runs the whole sign-off, and `.ci/run` runs the build, the tests, the
sign-off and prints the open rows. The CI wall time on 8 cores has not been recorded
yet; the sign-off alone took about 20 minutes here.

## Layout of the sources

| folder | contents |
|---|---|
| cells | xschem leaf cells: swo_pair, swo_tail, swo_bank, swo_buf |
| spice | levels above the leaves, the bench fixtures and the generated ladders |
| rtl, tb | the sequencer and its Icarus testbench |
| benches | ngspice decks and their measurement scripts |
| laotaperosc | line math, measurements, frequency model and trim procedure |
| scripts | generators (ladders, model, sequencer netlist) |
| doc | design review and design notes |
