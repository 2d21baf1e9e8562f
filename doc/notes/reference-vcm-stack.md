# Reference: VCM stack

VCM is made by one unit copy of the reference current flowing into a diode-connected PMOS (M13, 1.2u/6u, its n-well tied to its source) in series with two R1 resistor units to VSS. The drop across the two units is PTAT and depends only on the resistor ratio, while the PMOS source-gate voltage falls with temperature, so the two nearly cancel.

The first stack was a diode-connected NMOS (1u/10u) over two resistor units. It gave 0.49 V at typical, and reaching 0.65 V needed about four units. An NMOS diode sits low in this kit (0.27 V at 250 nA for 1u/4u), so most of VCM was then the PTAT drop, and the corner values of the two parts put VCM at 0.59 V at slow_cold and 0.71 V at fast_hot. The PMOS diode carries about 0.5 V of the total, and the present stack gives these values in reference_startup:

| Corner | VCM |
|---|---|
| typical | 0.650 V |
| slow_cold | 0.640 V |
| fast_hot | 0.652 V |

The crossings spread it further because the PMOS threshold moves with process alone. VCM was 0.577 V with ff at -40 C and 1.32 V, and 0.704 V with ss at 85 C and 1.08 V.
