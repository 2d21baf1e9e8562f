# Chain: transistor-level logic stops ngspice

The blanking logic was first synthesised to kit cells and simulated at transistor level inside the chain. The chain then stopped with "timestep too small" at every corner. At slow_cold it stopped during the supply ramp, when VDD reached about 0.43 V and the internal clock buffers of the nine kit flip-flops resolved together. At typical it stopped at CLK edges between 50 and 112 us. The same failure came with the logic alone (the synthesised netlist and a 10 us ramp at ss and -40 C). It did not come with any single cell or subset, and it stayed at the same instant whatever the tolerances (reltol 1e-4 to 5e-3, vntol, abstol, chgtol, trtol, gmin, rshunt, itl4, KLU, trapezoidal integration). Ramps of 11 us and 20 us passed while 5, 9 and 10 us failed, so a different ramp would not have been a fix. The logic's 370 transistors also made each time step about five times slower than the analog blocks alone.

The logic was next run as its RTL in Icarus through ngspice's d_cosim. That ran, but whenever ngspice rejected a time step after Icarus had moved on, the shim printed "time reversal" errors, three of them in the first 1.9 ms of a typical run, and such a run is void.

The logic now runs as XSPICE digital gates and flip-flops, written from the Yosys netlist of generic gates by scripts/netlist_xspice.py. XSPICE's own event queue rolls back with a rejected step. Its inputs pass through adc_bridge thresholds at 30% and 70% of VDD, and its outputs through dac_bridge drivers with 2 ns edges. The comparator's own output flip-flop stays a kit cell at transistor level. The chain and power-up runs start from zero volts (uic), which is exact because the supply ramps from 0 V. Without it, reltol 1e-3 failed at the first time point at fast_hot.
