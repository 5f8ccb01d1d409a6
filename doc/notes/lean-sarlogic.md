# Attempt at a leaner SAR sequencer

We tried a smaller sequencer to cut the run time of the whole-converter transient, where sarlogic's 470
transistors a channel are two thirds of the PSP devices. The attempt was not adopted and its files were not kept.

## What was tried
- Set-only DP and DN latches (o21ai into nor2) that lock each other out, so an armed stage that has decided
  ignores later decisions, and an arm latch that PHI clears in one gate.
- CLKN as nand3(PHIN, nor2(RDY, RDYD), DONEB) in place of or4_2.
- A comparator RDY made in one OAI22 stage beside the OUTP and OUTN gates.

The sequencer came to 81 cells and 406 transistors, a saving of 14 %, which does not pay for the risk of a new
sequencer at this point.

## Failures met
- +0.5 V converted to 767 in place of 794 at typical and slow (channel bench copy, schematic) when the MSB
  pull-down of the drivers was widened from 6 um to 10 um. The faster MSB edge left a disturbance that had not
  died away when the second evaluation started, the same code that chan-failures.md records for a shorter
  loop delay. With the present driver sizes a two-conversion cut at typical gave 796. The mechanism was not
  traced in the waveforms.

## Hazard found in the present sequencer
In sarlogic, DP_j rises two gate delays after OUTP while RDYN falls three gate delays after it, so by gate
depth the next stage can be armed before RDY has risen. Every channel and converter run so far passes, but the
margin is negative by counting gates and has not been measured. A comparator RDY that switches together with
OUTP and OUTN removes the race.
