# Chain: DATA edges stray beyond one CLK period

## Symptom

Judged edge by edge, the chain at 10 mV scored 4 errors at typical and 4 at slow_cold, and at 100 mV 2 errors at slow_cold and at fast_hot (.ci/run of commit e3e4d32, schematic). The decoded byte was right in every run. Each error pair is one edge that lands outside one CLK period (30.5 us) of its sent boundary plus the median delay of its direction, counted once as missing and once as extra. The offsets reached +39 us at typical 10 mV (a falling edge), -34 us at slow_cold 10 mV (the first rising edge) and -46 us at 100 mV (the first rising edge).

## Cause

DATA changes only on CLK rising edges, so each edge carries up to one period of quantisation around the median delay, and only about half a period is left for any change in the analog delay. The averaged threshold moves that delay. It rests at its idle level for the first chip of the preamble, so the first rising edge comes early, and its ripple follows the run lengths of the Manchester pattern, so chips after a double-length chip cross later or earlier.

## State

Not fixed. Two front-end attempts at 100 mV are recorded in detector-strong-swing.md. errors_10mv and errors_100mv stand in signoff/pending.
