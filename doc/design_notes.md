# Design notes

## Core stack headroom

The complementary pair sits on an NMOS tail between AVDD and VSS. At 1.2 V the pair's
PMOS and NMOS need about 0.55 V each at 0.25 mA a side, so the tail runs in triode near
0.1 V and the pair current is set by the stack rather than by the mirror. The first
pair (12 um and 20 um a side) oscillated with a slow growth and a 0.52 V swing. We
widened the pair and the tail.

Attempts at the startup row (loop gain at code 31, openloop bench, schematic):

| attempt | change | tt | slow | fast |
|---|---|---|---|---|
| 1 | pair 24 um NMOS, 32 um PMOS, 48-finger tail | 1.97 | not run | not run |
| 2 | pair 32 um NMOS, 48 um PMOS, 64-finger tail | 2.57 | 0.86 | 3.27 |

The larger pair raised the fixed load to 159 fF, so f_q moved from 18.15 GHz to
20.7 GHz to keep 15.0 GHz near code 14. The slow corner is still short of gain.

The DC-coupled stack cannot reach a loop gain of 2 at slow, so the pair now runs as a
class-C core (next section).

| attempt | change | tt | slow | fast |
|---|---|---|---|---|
| 3 | NMOS gates AC-coupled (220 fF, 10 kohm to VBN), 48-finger tail, first-cut reference | 2.05 | 1.53 | 2.39 |
| 4 | reference that follows rppd (45 uA at slow), 52-finger tail | 2.68 | 2.30 | 2.81 |
| 5 | final buffer, line at 21.6 GHz, larger bank (code 31 carries 270 fF) | 2.74 | 2.26 | 2.88 |

Attempts 3 and 4 are openloop runs of scratch netlists, attempt 5 is the sign-off run.
Attempt 3 was fed by the first-cut reference, which gave about 20 uA at slow, so its
tail carried 0.47 mA. The row (at least 2) is met at every corner. The 2.3 we aimed
for at slow is missed by 2%. A gate resistor of 15 or 20 kohm gave 2.267 and 2.271,
so the loss is not in Rb.

Drawn and extracted, the core lost loop gain to the larger fixed load and the bank's
switches. Attempts 6 to 9 are in The drawn core, and the last gives 2.47, 2.12 and
2.56 at typical, slow and fast.

## Class-C core bias

The NMOS gates take the opposite line end through cap_cmim (220 fF at first, 390 fF
since the slow_hot corner) and sit on VBN through 10 kohm rppd. VBN is an rppd divider
at 0.775 AVDD (0.837 V at slow, 1.029 V at fast), gated by bias_en. A cascode in the
reference branch, gated by VBN and sized at the pair NMOS's current density, holds the
mirror diode's drain near the tail node. With the first tail of 52 fingers, the diode's
drain sat at 0.15 V at slow and the tail carried 1.084 mA from 45 uA (24.1 times,
against 26 drawn). The kit's vdss put the tail 64 mV short of saturation there, but the
diode sits at the same Vds, so the ratio holds. The pair had 90 mV of Vds above its vdss
at slow. The tail now has 68 fingers (see Start-up at slow_hot).

The core is voltage-limited at slow. The swing at code 31 is 0.90 V differential at
slow and 0.97 V at typical (wake, schematic), against (4/pi) I Rp near 1 V. This costs
phase noise at the worst corner more than any row here. A replica bias for VBN, which
the review suggested, would let the tail node sit higher at slow.

## Starting the core

The line's common mode floats near AVDD in sleep and must come down to AVDD - Vsg_p,
about 0.65 V lower, before the PMOS pair has any gain. About 1 pF of common-mode
capacitance sits on LP and LN, most of it the coupling capacitors of the pair and the
buffer while their gates are held. We met these failures in turn (scratch netlists,
slow corner unless named):

- Tail switched on at core_en, gates held by 2 um transmission gates, VBN from a
  divider with a precharged reservoir. The switches and VBN sagged while the common
  mode fell, the tail dropped into triode, and the fall took 4 ns. The kick's seed
  decayed to 20 uV and the swing settled 11 ns after core_en.
- The same with 20 um hold switches. VBN itself sagged from 0.83 V to 0.76 V and the
  fall still took 3 ns, so we added a stiff copy of the VBN divider while bias_hold is
  high.
- The tail switched on at bias_en, with a 12 um NMOS across LP and LN to damp the line
  until core_en. It ran at every corner, but the review showed that 12 um does not damp
  the line at typical and fast (the bias phase grew from solver noise, 0.38 mV at
  core_en) and that a switch that does damp costs 2.3% of frequency. Dropped.
- A 4-finger share of the tail from bias_en moved the common mode too slowly (90 uA).
- A one-sided start sink from LP, 16 mirror fingers, until core_en. The common mode was
  still 0.15 V high at core_en and the seed fell to 0.7 mV. The NB and tail-gate boosts
  dumped their charge through NMOS pass gates, which stop a Vth below AVDD (0.47 V at
  slow against 0.63 V needed). PMOS dumps fixed that, and the swing then settled 2.5 ns
  after core_en.
- The final buffer's 600 fF coupling capacitors push the line 0.4 V above AVDD at
  bias_en. The sink grew to 24 fingers (0.6 mA at typical).
- In the whole macro the seed 1 ns after core_en was 0.36 mV at slow and 0.9 mV at fast
  (wake, schematic), against 10 to 19 mV in a bench with 50 ps enables. The sequencer's
  core_en edge takes about 200 ps at slow, so the sink let go slowly and hardly rang the
  line. A local AVDD inverter pair now drives an 8 um pull-down on the sink's gate, and
  the seed is 15 mV at slow, 89 mV at typical and 41 mV at fast.
- At the hold release the stiff divider's 32 um switches kicked VBN up by 136 mV, and
  the gates followed. With 12 um and 6 um switches and a 1.2 pF MOS capacitor on VBN
  the kick went away, but the stiff divider's ratio then sat 48 mV below the light one
  at slow. The final 20 um and 12 um switches keep the ratios within 15 mV and kick
  VBN by about 40 mV.

The start sink, the tail precharge and the common-mode fall were reviewed twice, and
doc/design_review.rst lists what came back.

## Gate recovery after bias_hold

The gates' cycle mean should be back within 10 mV of its final level 1.5 ns after
bias_hold falls. On the schematic the wake bench gave 9.1 ns (pair) and 0.4 ns
(buffer) at slow, 8.6 and 6.5 ns at typical, and 7.1 and 6.6 ns at fast. Extracted it
gives 11.4 and 11.2 ns at slow, 9.0 and 8.6 ns at typical, and 7.4 and 7.3 ns at fast
(sign-off run). While the hold transmission gates
conduct under the growing swing they pull the gate mean about 50 to 80 mV below VBN,
and after release it returns through Rb (Cc + Cg), near 3 ns, plus the VBN kick above.
The three attempts on the VBN side are those in the last item of the previous section.
The swing settles 12.5 to 13.1 ns after EN at every corner (extracted), and it stays
open in signoff/pending. The frequency benches wait for this recovery (see Reading the
frequency).

## Buffer gain

The first cut's follower lost more than half the core swing (0.30 V out for 0.77 V in).
Attempts at a buffer gain of 0.6 (mixer swing over core swing):

| attempt | change | gain |
|---|---|---|
| 1 | 32 um follower, 150 fF coupling, 9 kohm (first cut) | 0.36 at typical (wake) |
| 2 | 96 um follower | line load above 60 fF a side, dropped (bench) |
| 3 | 64 um follower at 1.45 mA, 600 fF coupling, 48-finger sinks | 0.572, 0.567, 0.575 at slow, typical, fast (wake) |

The third buffer gives 0.63 at 0.45 V of line swing per side, but the core swings about
0.97 V differential and the follower compresses on the downswing, where its output
sits near 0.36 V. The swing at the mixer is 506 to 544 mV (limit 300 mV), with a gain
of 0.567 to 0.575 (wake, extracted, sign-off run). The 0.6 aim stays open in
signoff/pending with 0.567.

## NB charging and the tail gate

With 50 uA alone, NB took about 5 ns to reach its level, and the kick at core_en
landed on a starved tail, so the seed decayed before the core had gain. We added a
150 fF capacitor held at AVDD in sleep and shared onto NB at bias_en, and a 75 fF one
shared onto the tail gate at core_en. The seed 1 ns after core_en went from 0.7 mV to
6.1 mV at typical (wake, schematic, first cut). Both boosts are still there, now
300 fF and 150 fF with PMOS dumps (see Starting the core).

## Line and range

On the schematic the class-C core carried 175 fF of fixed load (shipped model, typical),
and the line sat at 21.6 GHz with a 2.3 um bank unit. Code 0 cleared 15.6 GHz by 1.4%
and code 31 cleared 14.4 GHz by 1.0% (sign-off run, schematic).

The drawn pair, tail and bank raise the fixed load to 257 fF (make model, extracted,
typical), mostly through the bank (99 fF empty, see The drawn core) and the pair
(125 fF). The line now sits at 24.93 GHz and the bank unit is 2.82 um, which gives bits
of 3.55, 7.02, 14.04, 28.08 and 56.31 fF (shipped model, from the bank alone). The
small-signal model runs 0.5 to 0.7% above the tune bench, and code 31 moves up 1.9%
from typical to fast, so we centred the small-signal range at 15.87 and 14.10 GHz.
The tune bench then gives (sign-off run, extracted):

| corner | code 0 (GHz) | code 31 (GHz) | reference code 14 (GHz) | step near 15 GHz |
|---|---|---|---|---|
| tt | 15.765 | 14.057 | 14.923 | 0.370% |
| slow | 15.685 | 13.817 | 14.754 | 0.410% |
| fast | 15.882 | 14.322 | 15.119 | 0.334% |

Code 0 cleared 15.6 GHz by 0.55% at slow and code 31 cleared 14.4 GHz by 0.54% at fast.
Those figures were read 11 to 14 ns after the start with gear at 0.5 ps, so they were
about 0.1% low and not settled, and the crossings had been run only on the schematic.

### Re-centring for the crossings

Read settled and corrected (see Reading the frequency), the drawn core left about 0.1%
at the crossings that move each end most: code 0 at ff MOS with wcs passives, 1.08 V and
0 C, and code 31 at ss MOS with bcs passives, 1.32 V and 85 C. The start-up changes then
moved both ends down by about 2.3% and widened the empty bank. We re-centred in steps,
each checked by tune at the four corners and the six crossings (`signoff sim` of tune
and openloop, merged extraction). The margins are the worst over the corners and over
the crossings, and a negative one is a miss:

| step | f_q (GHz) | bank unit (um) | switch (um) | tail | code 0, corners | code 31, corners | code 0, crossings | code 31, crossings | loop gain, slow_hot |
|---|---|---|---|---|---|---|---|---|---|
| before the start-up change | 24.93 | 2.82 | 12 | 52 | +0.74% | +0.42% | | | 1.81 |
| after it | 24.93 | 2.82 | 12 | 68 | -1.40% | +2.42% | -2.00% | +1.98% | 2.20 |
| 1 | 25.88 | 2.96 | 12 | 68 | +0.63% | +1.68% | +0.03% | +1.24% | 1.98 |
| 2 | 25.88 | 2.96 | 14 | 68, diode 1.8 um | -0.14% | +1.79% | -0.76% | +1.34% | 2.18 |
| 3 | 26.36 | 3.00 | 14 | 68, diode 1.8 um | +0.94% | +1.10% | +0.32% | +0.66% | 2.11 |
| 4 | 26.40 | 3.00 | 14 | 68, diode 1.8 um | +1.04% | +1.01% | +0.42% | +0.56% | 2.10 |
| 5 | 26.40 | 3.00 | 16 | 72 | +0.34% | +1.02% | -0.26% | +0.58% | 2.18 |
| 6 | 26.68 | 3.09 | 16 | 72 | +0.69% | +1.44% | +0.10% | +1.00% | 2.07 |
| 7 | 26.79 | 3.07 | 16 | 72 | +1.04% | +0.94% | +0.45% | +0.49% | 2.08 |

Each step that widens the range costs start-up gain at slow_hot, because a larger bank
lowers Rp at code 31 and a higher f_q lowers the line's own Rp. The bank switch is the
largest loss at code 31 when hot, so steps 2 and 5 widened it, which costs code 0
through its junction. Step 2 also narrowed the mirror's diode to 0.9 um fingers for a
ratio near 38, which failed DRC in the shared diffusion row of the drawn tail, so step 5
took the ratio to 36 from the row's two end units, which were dummies. A larger unit
also grows the empty bank, so step 6 moved code 0 less than the line alone would have.

Step 7 is the design: f_q 26.79 GHz, a 3.07 um unit and a 16 um switch. Its bits are
4.09, 8.07, 16.15, 32.29 and 64.73 fF on 295.0 fF of fixed load (shipped model, typical),
and the reference code stays 14.

## The drawn core

layout/swo_cells.tcl draws swo_pair, swo_tail and swo_bank from kit devices, and the
build writes their GDS. Each cell has its own analog configuration with DRC, LVS and
one row at tt, slow and fast (signoff/swo_pair.toml and so on), and the macro's rows
are judged on their extracted netlists. Pictures of the three cells are in doc/img,
written by `make layout-png` (scripts/layout_png.py) from the built GDS.

Failures met while drawing, with their fixes:

- Magic 8.3 writes rppd and rhigh without the EXTBlock layer, and rhigh without nSD,
  so the kit's LVS saw bare poly. scripts/gds_fix.py adds both layers over each
  resistor master's body and heads after the GDS is written.
- The first pair loaded the line with 141.5 fF differential against 109 fF for its
  schematic (pair_ac, tt). Full-height drain straps with via columns ran 0.25 um from
  the TAIL and AVDD source straps. Half-height contacts, one Via1 a drain, 0.3 um
  rails 0.7 um apart and one gate stub a unit brought it to 124.9 fF, with g_neg 4.33
  mS at tt (3.94 at slow, 4.53 at fast).
- In the first bank the bit capacitances did not add. Code 31 came out 5.2 fF below
  the sum of the five bits (bank_ac, tt), because an off unit's floating side nodes
  coupled to the side nodes of the next row's unit, and the coupling changed with the
  neighbour's state. That is a 0.58% frequency error at code 31 for a model that adds
  bits. A grounded Metal5 shield between every pair of rows brings it to 0.2 fF.
  scripts/make_model.py refuses a load whose code 31 differs from the sum of its bits
  by more than 2%, and that check found it.
- The openloop bench read Vdsat from the tail and pair devices by instance name, which
  the extracted netlists do not keep. It now measures the tail current through a 0 V
  source and reads Vdsat from a copy of each device held at the same terminal voltages
  (1.2818 mA in both at tt on the schematic).

### Loop gain against the bank

Extracted, with the 4 um switch of the schematic, the bank was the largest loss in the
tank at code 31 at slow (Q 9). A side node carries the switch junction and about 1.2 fF
of wiring, so the switch sets both the empty bank and the loss. Every attempt below was re-centred so that code 0 and code 31
keep about the same range margin (openloop, extracted pair, tail and bank):

| attempt | bank switch, unit | f_q (GHz) | c_fixed (fF) | bank Q at code 31, slow | tt | slow | fast |
|---|---|---|---|---|---|---|---|
| 6 | 4 um (ng 4), 2.54 um | 23.5 | 222 | 9.0 | 2.02 | 1.63 | 2.16 |
| 7 | 8 um (ng 8), 2.7 um | 24.25 | 242 | 16.1 | 2.34 | 1.96 | 2.46 |
| 8 | 16 um (ng 8), 2.95 um | 25.6 | 273 | 34.5 at 2.7 um | 2.48 | 2.16 | 2.56 |
| 9 | 12 um (ng 8), 2.82 um | 24.93 | 257 | 23.1 | 2.47 | 2.12 | 2.56 |

The loop gain flattens between 12 and 16 um, because a wider switch adds junction on
every side node, so the empty bank grows, the unit must grow and f_q must rise, which
lowers the line's own parallel resistance. We took 12 um, which carries 15 fF less
fixed load than 16 um for 0.04 less loop gain. The row (at least 2) is met at every
corner. The 2.3 aimed for at slow is missed by 8%. The slow_hot corner later made the
switch's loss at 85 C the larger cost, and the switch is now 16 um (see Re-centring for
the crossings).

Simulation time follows the device count. The extracted pair, tail and bank held 625
device instances, against 225 in their schematics, because every finger is a device,
and a transient of swo_lo took about four times as long (tt, one core). With the bank's
drivers sized per bit (see Frequency model) they hold 645. The tune and wake decks use
KLU, which gave the same code-0 frequency to 1e-12 and ran 18% faster.
The sign-off allows tune, wake, trim and model 90 minutes a run.

## Start-up at slow_hot

At slow_hot (ss, 1.08 V, 85 C, wcs passives) the startup row read 1.81 against 2, with
the tail 71 mV below its Vdsat. The tail's triode state was not the cause. We tried each
change on the merged extraction (openloop at slow_hot, scratch netlists with the device
counts edited):

| change | tail (mA) | tail Vds margin (V) | pair Vds margin (V) | loop gain |
|---|---|---|---|---|
| none | 1.079 | -0.071 | +0.074 | 1.81 |
| tail and diode doubled, same ratio (lower Vdsat) | 1.107 | -0.025 | +0.073 | 1.82 |
| tail and diode tripled | 1.120 | -0.006 | +0.072 | 1.80 |
| VBN divider at 0.80 AVDD | 1.088 | -0.044 | +0.047 | 1.79 |
| VBN divider at 0.83 AVDD | 1.094 | -0.020 | +0.024 | 1.77 |
| pair NMOS 40 um | 1.109 | -0.056 | +0.063 | 1.82 |
| pair PMOS 60 um | 1.082 | -0.070 | +0.096 | 1.90 |
| coupling capacitors 16 x 16 um | 1.079 | -0.071 | +0.074 | 1.94 |
| tail ratio 34 | 1.345 | -0.092 | +0.060 | 1.99 |
| tail ratio 39 | 1.497 | -0.103 | +0.052 | 2.07 |
| capacitors 16 um and tail ratio 39 | 1.497 | -0.103 | +0.052 | 2.22 |
| PMOS 56 um, capacitors 16 um and tail ratio 34 | 1.349 | -0.091 | +0.076 | 2.21 |

Code 0 loses the same 13% from slow to slow_hot as code 31, so the loss is the pair's gm
at 85 C, not the bank. Taking the tail out of triode buys nothing, because the cascode
holds the mirror's diode at the tail's Vds and the ratio holds, and a higher VBN takes
the pair's own margin. At 1.08 V the PMOS Vsg, the NMOS pair's Vdsat and the tail's
Vdsat do not all fit with margin, so the tail stays in triode at slow and slow_hot.

More current alone costs phase noise, because the core is voltage limited. At the
reference code (pnoise, scratch netlists) the estimate moved from -100.17, -99.46 and
-99.09 dBc/Hz (tt, slow_hot, fast) to -99.00, -98.51 and -97.92 with capacitors of 16 um
and a ratio of 39, and to -99.82, -99.34 and -98.74 with the wider PMOS and a ratio of
34. We took the second.

The PMOS pair is now 56 um (28 fingers), the coupling capacitors 16 x 16 um (390 fF) and
the tail 68 fingers, a mirror ratio of 34. The pair stays common-centroid and the tail
stays interdigitated with its diode. The pair grew from 676 to 844 um2 and the tail from
1784 to 2049 um2, and swo_tail's row moved to 1.3 to 2.1 mA with the current.

Openloop with the drawn cells, before the line is re-centred:

| corner | tail (mA) | tail Vds margin (V) | pair Vds margin (V) | loop gain |
|---|---|---|---|---|
| tt | 1.649 | 0.035 | 0.117 | 3.03 |
| slow | 1.350 | -0.082 | 0.091 | 2.57 |
| slow_hot | 1.349 | -0.091 | 0.076 | 2.20 |
| fast | 1.896 | 0.153 | 0.141 | 3.15 |

The fixed load at typical grew from 257 to 275 fF. Re-centring the range for the
crossings then cost start-up gain again, and the bank switch grew to 16 um and the tail
to 72 fingers (ratio 36) to win it back (see Re-centring for the crossings). The core
ends at a loop gain of 2.08 at slow_hot, short of the 2.2 we expected here and of the
2.3 the plan aims for, and above the startup row's 2.

## Simulation cost

Magic's extraction gives every finger its own device, so the extracted pair, tail and
bank held 506 MOS instances against 93 drawn devices, and a transient of swo_lo cost
about four times the schematic's. PSP evaluation takes nearly all of it. The build now
merges the parallel fingers of each device (scripts/merge_fingers.py, `make merged`):
fingers with the same model, W, L, gate, bulk and pair of source and drain nets become
one instance with the finger's W and m = N, and each net keeps its total junction area
and perimeter, divided by N. Every parasitic capacitor stays. signoff's `extracted` key
points at the merged netlists in signoff/laotaperosc.toml and in the three cell
configurations, and its LVS of them passes. Magic's own `ext2spice merge` was tried
first. It keeps the first finger's junction instead of the sum, so it was not used.

A sum of W with ng = N is not the same device. The kit divides the fringe capacitance by
ng, and the frequency moves by several percent.

The merged netlist gives the per-finger frequency. We ran the tune deck of the sign-off
(`signoff sim signoff/laotaperosc.toml tune --corner tt`, then its run.sp cut to code 0)
by hand with ngspice on both netlists, gear at 0.5 ps for 14 ns:

| netlist | MOS instances | f at code 0 (GHz) | CPU time |
|---|---|---|---|
| per finger (build/extracted) | 506 | 15.764982815 | 161 s |
| merged (build/merged) | 93 | 15.764982815 | 53 s |

The two agree to 3e-5 ppm. Merging keeps the schematic device's mismatch as well,
because copies made with m share one draw.

With the merge, trapezoidal steps (see Reading the frequency) and the fourth corner, the
clean-clone `.ci/run` of commit a0bd585 with an empty HOME took 1178 s on 8 cores and
82.7 CPU-minutes (user 81.9, system 0.8), against 64 minutes and 258 CPU-minutes for the
three corners before. A second clean-clone run, of commit 96f19b1 (the same benches and
netlists, equal figures), took 1587 s and 110.2 CPU-minutes, so the host's speed moves
the cost by a third and the 100 CPU-minute budget is not met with margin. In that run
the macro's rows took 755 s and the planted faults 575 s. The sign-off cannot count
bank_bits_reversed while model_agreement is open, but it still runs the model bench with
the fault at every corner, so the model bench runs eight times, and the trim bench runs
eighteen transients at tt for its eight mismatch samples. Tried and not taken: reltol
1e-3 in the tune deck saved 8% of its CPU time for equal frequencies, and the wake at
2 ps about 15% for equal swing, settle and seed.

## Reading the frequency

### Integration step

Trapezoidal integration advances an oscillator's phase by 2 atan(w h / 2) a step
instead of w h, so a trace runs slow by close to (w h)^2 / 12, 0.07% at 1 ps and 15 GHz.
Gear is four times worse at the same step. The frequency benches therefore take
trapezoidal steps and correct each reading: the true frequency of a reading f_m is
tan(pi f_m h) / (pi h) (laotaperosc/measure.py, trapezoidal_frequency). A source's
breakpoints cut some steps short, so the correction takes the step whose cube, averaged
over time, equals that of the window's steps.

We checked the correction at tt on swo_lo at code 14, read over 29 to 32 ns after the
start (scratch copies of the tune deck, `signoff sim`, merged extraction):

| method, step | raw (GHz) | corrected (GHz) | CPU time for 32 ns |
|---|---|---|---|
| gear, 0.5 ps | 14.937201 | | 133 s |
| trapezoidal, 0.5 ps | 14.945075 | 14.947821 | 135 s |
| trapezoidal, 1 ps | 14.937037 | 14.948011 | 70 s |
| trapezoidal, 1.5 ps | 14.923660 | 14.948312 | 49 s |
| trapezoidal, 2 ps | 14.905026 | 14.948754 | 39 s |

What the correction leaves grows as the step squared, by about 17 ppm at 1 ps, so the
zero-step limit is near 14.94776 GHz. Corrected, 1.5 ps reads 37 ppm high and 2 ps
66 ppm high, against the 0.02% we allow. Gear at 0.5 ps reads 705 ppm low. The tune,
trim and pnoise transients and the wake step at 1.5 ps and the model bench at 2 ps.

On the final core we halved the step at three corners (tune at 1.5 ps and at 0.75 ps,
a scratch copy of the deck, `signoff sim`). The corrected readings differ by 4 to 75 ppm,
and since the rest grows as the step squared, the zero-step limit lies a third of that
difference beyond the 0.75 ps reading:

| corner | code | 1.5 ps, corrected (GHz) | 0.75 ps, corrected (GHz) | 1.5 ps against the limit |
|---|---|---|---|---|
| tt | 0 | 15.824338 | 15.823382 | +81 ppm |
| tt | 31 | 13.992552 | 13.992347 | +20 ppm |
| slow_hot | 0 | 15.778259 | 15.777787 | +40 ppm |
| slow_hot | 31 | 13.777354 | 13.777301 | +5 ppm |
| fast | 0 | 15.939090 | 15.937899 | +100 ppm |
| fast | 31 | 14.264979 | 14.264647 | +31 ppm |

Every figure of tune, trim and pnoise's transient is within 0.01% of its zero-step
limit, against the 0.02% allowed. Uncorrected, the same readings would be 0.14 to 0.18%
low.

The model bench steps at 2 ps. Against the same bench at 1 ps (tt, a scratch copy of
model_steps.sp, `signoff sim`), its corrected readings are 21 to 109 ppm higher, 51 ppm
on average, highest at code 0 and lowest at code 31. Taken to the zero-step limit that
is at most 0.015% at any code, and the spread across the codes, which is all that
reaches model_agreement after the one-point fit, is about 0.012%. The worst error read
0.225% at 2 ps and 0.229% at 1 ps.

The wake keeps its start at the coarser step (`signoff sim`, wake, merged extraction):

| corner | method, step | swing (mV) | settle (ns) | seed (mV) | CPU time |
|---|---|---|---|---|---|
| tt | gear, 0.5 ps | 539.25 | 12.512 | 26.39 | 332 s |
| tt | trapezoidal, 1.5 ps | 539.17 | 12.511 | 26.30 | 127 s |
| slow | gear, 0.5 ps | 505.68 | 12.772 | 1.949 | |
| slow | trapezoidal, 1.5 ps | 505.62 | 12.776 | 1.951 | 132 s |

### Settling

The first frequency benches read 11 to 14 ns after the start, while the oscillation was
still settling. We ran code 14 at slow for 40 ns from four starts and read the frequency
in 3 ns windows (trapezoidal, 1 ps, uncorrected):

| start | 20 ns | 24 ns | 28 ns | 32 ns |
|---|---|---|---|---|
| the wake's sequence (bias at 0.25 ns, core_en at 4.25 ns, hold released at 8.25 ns) | -418 ppm | -199 ppm | -87 ppm | -29 ppm |
| bias from the operating point, core_en at 0.25 ns, hold released at 1.25 ns | -134 ppm | -62 ppm | -26 ppm | -9 ppm |
| the same with no hold | -125 ppm | -62 ppm | -28 ppm | -10 ppm |
| the same with hold released at 0.35 ns | -125 ppm | -60 ppm | -26 ppm | -9 ppm |

Each figure is against the 36 to 39 ns window. Once the swing has grown, the frequency
still rises with a time constant near 5.4 ns, the buffer gates' 8.8 kohm bias resistors
against their 600 fF coupling capacitors. Releasing the hold later only starts that
recovery later. The tune, trim and pnoise benches therefore bring the bias up in the
operating point, raise core_en at 0.25 ns and drop bias_hold 1 ns later. They read the
frequency over the last 3 ns of 35 and print its drift against the same reading 5 ns
earlier (drift_*_pct), which must stay under 0.005%. The wake still replays the whole
sequence from EN and judges the start.

## Frequency model

laotaperosc/model.py takes the frequency of every code as the resonance of the shorted
ladder with C_fixed plus the capacitance of the set bits, and trim fits one factor on
the whole load at the reference code 14. The model bench (benches/model.py) takes
C_fixed from the core's load at code 0 (load_ac) and the bits from the bank alone
(bank_ac), both at 15 GHz and at the run's corner. Taking the bits from the core's load
would follow a slip in swo_core's bit wiring, and the bench would then agree with it.
It then steps swo_lo through all 32 codes in one transient (benches/model_steps.sp),
fits the model at code 14 and compares every code over the last nanosecond of its hold.

The stepped transient showed how slowly the bank switches:

| attempt | change | worst error (tt / slow / fast) | monotonic |
|---|---|---|---|
| 1 | minimum-size bit drivers, 2 ns holds | 6.33% at tt (other corners not run) | no |
| 2 | drivers sized with the switch gates of each bit, 2.5 ns holds | 0.40 / 1.01 / 0.19% | no at slow |
| 3 | 4.5 ns holds, trapezoidal steps of 1 ps | 0.28 / 0.35 / 0.19% | yes |
| 4 | code 0 held to 22 ns, after the gates have recovered | 0.227 / 0.292 / 0.178% | yes |

Attempts 2 to 4 are `signoff sim` runs of the model bench on the extracted core, and
attempt 4 was repeated in the clean-clone CI run of 2026-12-23 with the same figures.

- With minimum-size drivers, bit 4 took about 16 ns to switch on and 9 ns to switch
  off. Drivers scaled with each bit's gate load settle the extracted bank alone in 1.4
  to 1.9 ns. Their leakage raises the sleep current at fast from 0.77 to 0.88 uA
  (sleep, extracted, clean-clone CI run of 2026-12-23), against the 2 uA limit.
- In the oscillating core a bit that turns on still moves the frequency only 1.5 ns
  after its edge at tt and 2.5 to 3 ns at slow, and the frequency has settled to 20
  ppm 2 ns and 3.5 ns after the edge. The off side nodes sit at AVDD, and the switch
  conducts only once they have discharged through the 24 kohm bias resistors. A bit
  that turns off moves the frequency within about 1 ns. The resistors stay, because
  the bank's Q at code 0 follows their value (51 with rhigh and 8.5 with rppd, bank_ac
  at tt).
- With 6 ns holds, the frequency over 3.5 to 4.5 ns after each edge differs from that
  over 5 to 6 ns by at most 0.002% (codes 0 to 4, tt and slow), so each code now holds
  4.5 ns. A trim loop must also wait about 4 ns after a code change before it counts.
- In attempt 3 code 0 was read at 13 to 14 ns, while the pair's gates were still
  recovering from bias_hold and the frequency still rose by 0.006% every 0.5 ns.
  Holding code 0 to 22 ns took 0.05 to 0.06% off the error at code 0.
- Trapezoidal integration at 1 ps gave the same frequencies as gear at 0.5 ps to 13
  ppm in half the time, where gear at 1 ps read 0.22% low. The tune and wake benches
  keep gear at 0.5 ps.
- The CI run took 52 minutes for the sign-off's rows, because the model bench starts
  last, and its planted fault reruns the bench on two cores, so three corners take
  two rounds. To keep CI well inside its two hours, the committed bench takes
  trapezoidal steps of 1.5 ps, which read every frequency 0.1% low and run in about
  19 minutes a corner. The fit takes up most of that offset, and the worst error
  reads 0.240, 0.306 and 0.192% at tt, slow and fast (`signoff sim`, model,
  extracted), 0.013 to 0.014% above attempt 4.

The remaining error is a slope across the range, with the model high at code 0 and low
at code 31 (attempt 4: +0.227% and -0.220% at tt). The .ac load of the core is close to
a constant capacitance (257.0 to 257.6 fF at code 0 from 14 to 16 GHz at tt), but the
oscillating core carries more. Read back through the line from the stepped
frequencies, the load exceeds the .ac load by 5.0 fF at code 0 and 2.2 fF at code 31
at tt, 4.0 and 0.35 fF at slow and 5.0 and 3.4 fF at fast. The excess falls with the
LO swing, which drops from code 0 to code 31 (547 to 528 mV at tt, 526 to 471 mV at
slow), so we take it for the large-signal capacitance of the devices. A single scale on
the whole load can't follow a part that moves with the code, and the one-point fit
leaves about 0.2 to 0.3% at the ends against the 0.2% limit. The row stays open with
four recorded attempts. Trim is not affected, because the codes it picks lie within
five codes of the reference code, where the model is within 0.076% at every corner
(codes 9 to 16, attempt 4).

With the bank bits reversed at swo_core (the planted fault bank_bits_reversed), the
bench reads 8.35, 9.21 and 7.47% at tt, slow and fast, and the codes are not monotonic
(clean-clone CI run of 2026-12-23). The sign-off can't count the fault as caught while
model_agreement fails without it, so the fault is listed as open as well.

The attempts above were made on the core before the slow_hot corner, with gear or
uncorrected trapezoidal steps. The bench now starts from the operating point like the
tune bench, steps at 2 ps and corrects each code's reading (see Reading the frequency),
and on the re-centred core it reads 0.225, 0.265, 0.240 and 0.192% at tt, slow, slow_hot
and fast, all 32 codes monotonic (clean-clone CI run of commit a0bd585). The wider bank
puts the step near 15 GHz at 0.41% at tt and 0.50% at slow, and the trim now picks codes
four away from the reference at slow and slow_hot. The trimmed error there is 0.189 and
0.299%, above the 0.25% we expected once the readings had settled, and the model's slope
is the likely cause.

## Sequencer bench and flow

The seqtb bench (benches/seqtb.py) compiles rtl/swo_seq.sv with tb/swo_seq_tb.sv in
Icarus and prints the failure count and the count of X or Z outputs. A reference model
counts the edges in a row that saw EN high with RSTN released, and the four outputs are
compared with it in the middle of every cycle. A behavioural model of the analog wake
marks the LO settled 5.4 ns after core_en, which is the slowest extracted wake (13.1 ns
after the EN edge), and READY must never be high before that.

- After the directed cases, RSTN falls at every count phase (0 to 5 enabled edges) and
  at six points within the 4 ns period, away from both clock edges.
- 300 random trials follow on a fixed seed (1, changed with `+seed=N`): EN pulses of 1
  to 3 edges, EN dropped the cycle before READY, full wakes and resets at random
  phases. The run fails if a pulse length or a trial kind is never drawn.
- After every reset, including the first one from X, every output must be 0, and any
  X or Z counts in unknown_outputs.
- A run takes about 2700 edges and is stopped at 7000, where it prints no counts.

The clean RTL gives 5761 passed checks and no failure (signoff sim, seqtb). The planted
fault ready_count_short (READY one cycle early) gives 250 failures.

The seqflow bench (benches/seqflow.sh, set-up in flow/) runs the kit's stock OpenROAD
flow for swo_seq with CORNERS slow and fast, so the flow repairs both at once with 0.1
ns of extra hold margin. The bench then times the final database one corner at a time
in OpenROAD, with parasitics extracted from the routed wires and a 5% early and late
derate set again after the SDC is read. Routing faults (the router's own check on the
final database, and unrouted nets) and antenna faults (check_antennas) are counted as
violations. The SDC treats EN and RSTN as launched by kit flops on the same clock (0.1
to 0.6 ns after the edge), so the reset's recovery and removal are timed like other
paths. The final netlist has 21 cells (6 flops, 5 gates, 6 port buffers, 3 clock
buffers and 1 hold delay), and the bench runs in about 45 s on two cores.

| figure | slow (1.08 V, 125 C) | fast (1.32 V, -40 C) |
|---|---|---|
| setup slack | 2.245 ns | 2.800 ns |
| hold slack | 0.244 ns | 0.114 ns |

There are no routing or antenna violations (signoff sim, seqflow). These are the
Liberty corners of sg13g2_stdcell, which are wider than the macro's own corners.

- The stock power grid refused cores of 40 to 55 um (PDN-0185), because its TopMetal1
  and TopMetal2 straps need about 54 um of core. The block needs about 350 um2 of
  cells, but the die is 100 um square with a 60 um core.
- Without the extra hold margin the judged hold slack at fast was only 26 to 40 ps,
  because the judge's parasitics are the nominal ones. The flow now adds one delay
  gate on en.
- The router's own report (5_route_drc.rpt) is empty when clean and is written before
  the fill cells go in, so the bench runs the router's check on the final database.

## Phase-noise estimate

ngspice has no periodic noise analysis, so phase noise is an estimate by Leeson's
formula, L(df) = 10 log10[(2FkT/Ps) (f0/(2 Q df))^2 (1 + fc/df)]. The pnoise bench
(benches/pnoise.py, laotaperosc/phase_noise.py) runs the open-loop core of the openloop
bench at the reference code, once on the tapered line and once on the best uniform
ladder by bare Q (configuration 3), and a 14 ns swo_lo transient on each. The uniform
runs use a copy of swo_core made in the run folder with only the line changed, so both
lines see the same core and current.

| input | definition |
|---|---|
| Rp, f_open | Re(Z) across LP and LN of the open-loop core where the phase of Z crosses zero (5 MHz grid, 10 to 20 GHz) |
| Q | (f_open / 2) abs(dphi/df) at that crossing |
| F | the .noise output density of v(LP, LN) at f_open over 4kT Rp |
| fc | K over the white noise current at the carrier (Sv(f_open) / Rp^2), where K/f + W fits the line current's noise from 1 kHz to 3 MHz |
| V, f0 | mean zero-to-peak LP - LN and the frequency over the last 3 ns of the transient |
| Ps | V^2 / (2 Rp) |

The estimate at 1 MHz is -100.17, -100.61 and -98.99 dBc/Hz at tt, slow and fast
(clean-clone CI run of 2026-12-23, pnoise, extracted core), which meets the -95 dBc/Hz limit at every corner
and misses the -100 stretch at fast. The plan expected about -108. The difference is
fc. The pair's 0.13 um devices put their flicker corner at 16 to 18 MHz against the
white noise at the carrier, so 1 MHz lies in the 1/f^3 region. The gate resistors add
a white shelf to the low-frequency spectrum, and a corner taken against that shelf
would be 0.7 to 0.8 MHz and give about -110 dBc/Hz. We keep the first definition,
because Leeson's (1 + fc/df) scales the noise at the carrier, and a corner taken
against the shelf would improve whenever the gate resistors grew noisier.

| figure | tt | slow | fast |
|---|---|---|---|
| Q, tapered / uniform | 23.19 / 21.30 | 22.66 / 20.90 | 22.26 / 20.46 |
| Rp (ohm), tapered / uniform | 555.7 / 510.2 | 537.0 / 495.3 | 540.3 / 496.3 |
| line swing (mV), tapered / uniform | 951 / 919 | 885 / 853 | 942 / 913 |
| F, tapered | 4.89 | 4.56 | 4.87 |
| fc (MHz), tapered | 17.6 | 16.4 | 17.7 |
| taper gain (dB) | 0.30 | 0.33 | 0.28 |

The taper gains only 0.3 dB against the 3 dB stretch and the 2 dB the plan expected.
The loaded Q ratio with the devices against configuration 3 is 1.09, which is worth
0.74 dB. Loaded at the oscillation frequency, uniform configurations 4 and 5 have a
higher Q than the tapered ladder. The class-C core is voltage limited, so the taper's
higher Rp raises the swing by only 3.4% and Ps falls slightly (about -0.1 dB), and F
rises with Rp (-0.29 dB) because the device noise current is the same on both lines.
The open-loop impedance resonates 4.7 to 5% above the oscillation, because the broken
loop holds the cross-coupled gates at AC ground and the pair's Cgd loses its Miller
doubling, so f0 comes from the transient. Tail noise is common mode in the open core
and is not in the estimate.

The bench checks that each kit poly resistor type in the netlist (rppd and rhigh)
makes 4kTR in .noise (ratio 1.0000 at every corner) and fails on any negative or nan
noise source. From the noise summary at 15 GHz, the pair gives 75 to 78% of the noise,
the line 12 to 15%, the buffer 5 to 6%, the bank 3 to 6% and the tail under 1%.

- .noise takes no current output, so the line current is read through a 0 V source and
  a CCVS on a probe node, which change nothing in the circuit.
- After `noise`, the spectrum is in the previous plot, and without `setplot previous`
  wrdata wrote nothing.
- `ac lin 2` wrote a single row, which the reader refused, so the decks use `lin 3`.

## Runs outside CI

The runs below are on the merged extraction of the drawn pair, tail and bank, with the
line at 26.79 GHz and a 3.07 um bank unit. The first crossing, mismatch and reltol runs
were made on the schematic core before it was drawn, and these replace them.

### Crossings

`make crossings` runs openloop, tune and sleep at six crossings and the wake at four,
side by side (sweeps/crossings.toml with the corners in signoff/macro/range_crossings.toml,
`signoff sim`, 5 minutes on 8 cores and 30 CPU-minutes):

| crossing | loop gain | code 0 (GHz) | code 31 (GHz) | sleep (uA) | wake |
|---|---|---|---|---|---|
| cold_high (ss, 1.32 V, 0 C, wcs) | 2.90 | 15.752 | 13.743 | 0.004 | swing 563 mV, settle 12.96 ns, seed 30.4 mV |
| hot_low (ff, 1.08 V, 85 C, bcs) | 2.70 | 15.926 | 14.273 | 0.748 | swing 522 mV, settle 12.55 ns, seed 9.1 mV |
| ff_wcs (ff MOS, wcs passives, 1.2 V, 27 C) | 2.71 | 15.689 | 13.689 | 0.112 | not run |
| ss_bcs (ss MOS, bcs passives, 1.2 V, 27 C) | 3.02 | 15.986 | 14.324 | 0.003 | not run |
| ss_bcs_hot_high (ss MOS, bcs, 1.32 V, 85 C) | 2.92 | 16.000 | 14.329 | 0.028 | swing 603 mV, settle 12.43 ns, seed 16.7 mV |
| ff_wcs_cold_low (ff MOS, wcs, 1.08 V, 0 C) | 2.66 | 15.670 | 13.685 | 0.035 | swing 510 mV, settle 12.42 ns, seed 17.0 mV |

Every row holds at every crossing. Code 0 clears 15.6 GHz by 0.45% at ff_wcs_cold_low
and code 31 clears 14.4 GHz by 0.49% at ss_bcs_hot_high, the two worst. The line and
bank were re-centred for these two (see Re-centring for the crossings), so they stay
corners of the project's own configuration signoff/laotaperosc_crossings.toml, which
runs tune and openloop there on every landing with the specification's range and
start-up limits (3.7 CPU-minutes). The drift of every reading is at most 0.0034%
(cold_high, code 31).

### Reltol

`make wake-reltol` runs the slow wake with reltol 1e-4 and 1e-3 (3 minutes on 8 cores).
Settle is 13.127 and 13.123 ns, the swing 521.02 and 521.05 mV and the seed 1.418 and
1.422 mV, because the 1.5 ps step bound, not reltol, sets the step.

### Mismatch

`make wake-mismatch` runs the wake at slow_hot on 8 fixed seeds (sweeps/mismatch.toml,
5 minutes on 8 cores and 21 CPU-minutes). The worst swing is 469.8 mV (sample 6, limit
300 mV) and the latest settle 13.33 ns (sample 2, limit 20 ns). READY comes 6.64 ns
after settle at the least. The buffer gain spans 0.544 to 0.560 and the mixer swing has
a sigma of 8.9 mV. The seed 1 ns after core_en spans 1.02 to 1.28 mV, just above the
1 mV the plan asks for, against 1.9 to 2.0 mV before the start-up changes. The larger
coupling capacitors take more of the sink's kick, and the swing still settles on time.

### Sleep current by block

A copy of the sleep deck with a 0 V source in each block's AVDD gave, on the schematic
core before it was drawn (not repeated since):

| block | fast (uA) | hot_low (uA) |
|---|---|---|
| swo_pair (PMOS pair, start sink) | 0.312 | 0.279 |
| swo_tail (mirror, dividers, boosts) | 0.183 | 0.150 |
| swo_bank | 0.037 | 0.020 |
| swo_buf | 0.198 | 0.178 |
| total | 0.730 | 0.626 |

## Open-loop bench bias

The first open-loop bench fed both pair copies from one tail, so every device carried
half its closed-loop current and the loop gain read low (1.42 against 1.97). Two tail
copies now feed the shared TAIL.

## Bench faults met on the way

- The ladder sweep stopped at 21 GHz after f_q moved to 20.7 GHz, so the upper -3 dB
  edge was not found. The sweep ran to 26 GHz after that, and failed again the same way
  when the re-centring took f_q to 26.79 GHz. It now runs to 32 GHz on the same 2.5 MHz
  grid.
- With the merged netlists named in signoff/laotaperosc.toml, `signoff extract` of that
  configuration wrote the merged netlist back into build/extracted, and the next merge
  refused it as already merged. The per-finger extraction now runs from
  layout/extract.toml, which names no extracted netlist.
- The first trapezoidal correction required equal steps in its window, and every
  reading failed on the 35 ns stop time, which cut the last step to 0.75 ps. The wake
  has the clock's breakpoints in its window as well. The correction now takes the step
  whose cube, averaged over time, equals that of the window's steps.
- A `foreach` loop variable written as `$code.txt` was read by ngspice as a variable
  named `code.txt`. The decks use `{$c}`.
