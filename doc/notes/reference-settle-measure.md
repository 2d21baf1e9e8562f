# Reference: settling measure

settle_us is taken from the last crossing of either edge of the band of 5% around the final current. The first version measured both crossings unconditionally inside the deck. When the current rose into the band without overshoot (the disconnected start-up branch at typical, and the 10 us power-up ramps), the upper edge was never crossed. That measure failed, and signoff voided the run because settle_us depends on it.

The rule now lives in benches/reference_post.py, which reads the waveform that the deck writes (startup.txt) and has its own tests (tests/test_reference_post.py). A current that never leaves the band after EN counts as settled at EN. A final current below 50 nA means the core did not start, and settle_us then reads the whole run after EN (290 us), so the row fails as a miss. An earlier version printed an error line instead, which voids the run, and signoff does not count a voided run as a caught fault.
