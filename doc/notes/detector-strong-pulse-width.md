# Detector: narrow low pulses at strong carriers

## Symptom

make strong (doc/records/strong.txt, the circuit of commit 87903a8, extracted comparator) judged every edge right in 31 of 32 runs. But at slow_cold from 20 to 50 mV the narrowest low pulse on DATA was 61.03 us, at 100 mV slow_cold 30.51 us, and at 100 mV fast_hot 61.03 us. A single off chip is 125 us. At 100 mV slow_cold the first off chip of the packet fell at 272.7 us into the pattern and rose at 303.2 us (.ci/run of commit e67f9d8).

## Cause

After a strong chip the detector's output discharges slowly, and the falling delay grows to 138.9 us at 100 mV slow_cold against 77.8 us at 10 mV. The next rise keeps its usual delay of about 50 us, so most of a single off chip is lost. The chain's decoder judges each edge against its own direction's median delay, so it counts no error. An interval decoder that calls a pulse under 62.5 us a glitch would misread these bits.

## State

Not fixed, and held by no row: the pulse-width rows are set at 5 and 10 mV. The item stands in signoff/pending (pulse_width_strong). A faster release at slow_cold, or a higher weight k at strong carriers, was not tried.
