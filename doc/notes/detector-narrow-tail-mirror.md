# Detector tail mirror off at slow_cold

The first tail was a single 0.32 um wide device mirrored from a 4 um diode, for a ratio of 1/12.5. At ss and -40 C the narrow device's threshold sits well above the wide diode's, so in moderate inversion the tail carried far less than 20 nA. The detector's output then rose in 157 us and fell in over 350 us after a 10 mV burst (scratch run, schematic), against 77 us and 93 us at typical.

The diode is now twelve fingers of 0.5 um and the tail is one finger of the same width and length, so the ratio holds at every corner. At slow_cold the same run then gives 93 us rising and 115 us falling.
