# Layout: the bias lines coupled to each other

## Symptom

On the first drawn core the extraction held 10.7 fF from pbias to pbias1, 10.7 fF from pbias to nbias1 and 11.8 fF from nbias to nbias1. The first inverter has bias lines of its own so that the kicks of the second and third inverters do not reach it.

## Cause

The four bias lines ran on adjacent tracks, 0.4 um apart, for 40 to 50 um in both the inverter and the bias channels, and on adjacent spine columns 1.0 um apart between those two channels.

## Fix

Each bias line takes a track of its own with a ground track between it and the next, and another ground track lies under in1. The spine columns of VSIG, VTHR, VREST and TOFF, which are driven and span the same height, now stand between the bias columns.

| Pair (comparator_timing, typical, extracted) | first drawn core | commit 1b65e18 |
|---|---|---|
| pbias, pbias1 | 10.69 fF | 0.52 fF |
| pbias, nbias1 | 10.67 fF | 0.07 fF |
| nbias, nbias1 | 11.79 fF | 0.04 fF |
| pbias1, nbias1 | 2.59 fF | 0.24 fF |
| nbias, IBIAS | 0.63 fF | 0.57 fF |
| all ten pairs | 37.2 fF | 2.27 fF |

The input lines now carry 2.3 to 4.4 fF from the bias lines beside them, against their 6.6 to 10 pF sources.
