# Power-up: a bench that can fail for a missing bias-good reset

The first power_up bench could not fail for the fault it was written for. Its XSPICE flip-flops started at 0, and the adc_bridge read EN against fractions of the corner's final supply, so with EN tied to the rising VDD the logic saw EN low for the first microseconds of the ramp, and that alone cleared the release flip-flops. A version of the logic without bias_good in its reset still gave the same first edge.

Two changes make the bench sensitive to the reset. scripts/netlist_xspice.py now starts every XSPICE flip-flop at 1, the state that releases the blanking earliest, in every bench. power_up sets the logic's EN thresholds below 0 V (enable_low and enable_high), so the logic reads EN as high from the first instant and only the bias-good flag can hold DATA low.

## Runs

Both runs are signoff sim of power_up at typical and 10 mV on the schematic, with the kit buffers driving DATA and RESETB (about 708 CPU seconds each).

| Logic | first_edge_ms | Row (at least 1.5 ms) |
|---|---|---|
| as designed | 1.6324 | met |
| bias_good dropped from the reset (`assign armed = enable;`, a scratch copy of the RTL, not committed) | 0.015 | missed |
