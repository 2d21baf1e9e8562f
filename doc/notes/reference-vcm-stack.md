# Reference: VCM stack

VCM is made by one unit copy of the reference current flowing into a diode-connected PMOS (M13, its n-well tied to its source) in series with one R1 resistor unit to VSS. The drop across the unit is PTAT, while the PMOS source-gate voltage falls with temperature, so the two partly cancel.

The first stack was a diode-connected NMOS (1u/10u) over two resistor units. It gave 0.49 V at typical, and the corner values of the NMOS and the PTAT drop put VCM at 0.59 V at slow_cold and 0.71 V at fast_hot. A PMOS diode of 1.2u/6u over two units then gave 0.65 V within 10 mV at the three corners.

VCM was then moved down to about 0.5 V, because the averager's triode gate must sit near VSIG plus a threshold plus 0.2 V of overdrive under a current source, and VSIG rests a weak-inversion VGS below VCM. At 0.65 V that gate left no headroom at 1.08 V and -40 C. The PMOS is now 6u/6u, in weak inversion, over a single unit. reference_startup (schematic) gives these values:

| Corner | VCM |
|---|---|
| typical | 0.469 V |
| slow_cold | 0.507 V |
| fast_hot | 0.426 V |
