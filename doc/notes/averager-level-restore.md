# Averager: level restore of the replica

M9 must cancel the VGS of the followers M7 and M8, so that the replica's source (shift) sits at the average of VSIG and VTHR. In the first version the followers were w=0.25u and M9 was a single finger of w=0.5u, with the follower drains on VDD. The node shift then sat above the average by 25 mV at typical, 7 mV at slow_cold and 45 mV at fast_hot, and the time constant spread from 179 us (fast_hot) to 334 us (slow_cold).

Two effects caused it. The narrower followers had a 28 mV lower threshold than M9 at fast_hot (narrow-width effect), and their 1 V of drain voltage against 0.09 V on M9 lowered it further (drain-induced barrier lowering, still visible at l=10u). Every device of the buffer now uses fingers of 0.5 um, with M9 as two fingers, and the cascode M10 (gate on the triode gate) holds the follower drains within about 0.06 V of the drain voltage of M9. The remaining error is 9 mV at slow_cold, 11 mV at typical and 18 mV at fast_hot, mostly because the follower current is about 25% below the M9 current at every corner. The time constant is trimmed with this error in place.
