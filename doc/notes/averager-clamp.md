# Averager: diode clamp removed

A pair of antiparallel diode-connected devices (w=0.15u l=10u, p-well on the middle node) was placed between VSIG and VTHR to limit the lag of VTHR on a strong carrier. Its knee follows the threshold voltage, which moves by about 0.25 V from slow_cold to fast_hot. At fast_hot it conducted at rest and cut the time constant from 160 us to 73 us. At slow_cold one clamp device needs 0.25 V for 1 nA, so it left VTHR almost as far behind as before. At typical it shortened the recovery after the burst only from 4.3 to 3.9 time constants.

The clamp is therefore not used. The bootstrapped gate gives the triode a conductance that grows with the difference between VSIG and VTHR, and that growth tracks the replica over the corners.
