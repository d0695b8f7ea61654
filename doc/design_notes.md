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

## NB charging and the tail gate

With 50 uA alone, NB took about 5 ns to reach its level, and the kick at core_en
landed on a starved tail, so the seed decayed before the core had gain. We added a
150 fF capacitor held at AVDD in sleep and shared onto NB at bias_en, and a 75 fF one
shared onto the tail gate at core_en. The seed 1 ns after core_en went from 0.7 mV to
6.1 mV at typical (wake, schematic).

## Buffer gain

The follower lost more than half the core swing (0.30 V out for 0.77 V in). The
coupling capacitors grew from 80 fF to 150 fF and the bias resistors went to 9 kohm.
The swing at the mixer is 310 mV at typical, close to the 300 mV limit.

## Open-loop bench bias

The first open-loop bench fed both pair copies from one tail, so every device carried
half its closed-loop current and the loop gain read low (1.42 against 1.97). Two tail
copies now feed the shared TAIL.

## Bench faults met on the way

- The ladder sweep stopped at 21 GHz after f_q moved to 20.7 GHz, so the upper -3 dB
  edge was not found. The sweep now runs to 26 GHz.
- A `foreach` loop variable written as `$code.txt` was read by ngspice as a variable
  named `code.txt`. The decks use `{$c}`.
