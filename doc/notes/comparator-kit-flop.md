# Comparator: the kit flip-flop loses its state

The comparator's output flip-flop was first the kit's sg13g2_dfrbp_1. Alone in ngspice, it lost its stored value on clock edges where its input did not change, unless reltol was tightened to 3e-5, so the offset bench ran at that tolerance. The chain runs at reltol 1e-3 to keep its 4.35 ms run short, and there CMP never went high at 5 mV (chain, typical, schematic).

The flip-flop is now arbwake_flop, a transmission-gate master-slave cell of the project's own sg13_lv devices with an asynchronous active-low reset made of two NOR gates, and 1 to 2 fF of wire load on each storage node. Alone, with the chain's tolerance, a 10 us supply ramp and the 32.768 kHz clock through 1 kOhm, it captured its input correctly on 18 edges at each of the three corners, quiet edges included (scratch run, schematic).
