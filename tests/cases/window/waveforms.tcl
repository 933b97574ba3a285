# Inputs of the crossing counter tests, one wrdata table for each file that
# window.test writes under build/test/window/waves. A row is time, fire1,
# dp and dn.

windowWaveform two_pulses [windowRows {
    {0 0 3.3 0}
    {10e-9 0 3.3 0}
    {11e-9 3.3 0 0}
    {13e-9 3.3 0 0}
    {14e-9 0 0 0}
    {30e-9 0 0 0}
    {31e-9 3.3 0 0}
    {33e-9 3.3 0 0}
    {34e-9 0 0 0}
    {50e-9 0 0 0}
}]

windowWaveform peak_under [windowRows {
    {0 0 3.3 0}
    {10e-9 0 3.3 0}
    {11e-9 1.64 3.3 0}
    {13e-9 1.64 3.3 0}
    {14e-9 0 3.3 0}
    {50e-9 0 3.3 0}
}]

windowWaveform peak_over [windowRows {
    {0 0 3.3 0}
    {10e-9 0 3.3 0}
    {11e-9 1.66 3.3 0}
    {13e-9 1.66 3.3 0}
    {14e-9 0 3.3 0}
    {50e-9 0 3.3 0}
}]

# fire1 crosses 1.65 V at 10 ns exactly.
windowWaveform edge_at_10n [windowRows {
    {0 0 3.3 0}
    {9.5e-9 0 3.3 0}
    {10.5e-9 3.3 3.3 0}
    {40e-9 3.3 3.3 0}
}]

windowWaveform garbled_value "[windowHeader]
 0 0 3.3 0
 10e-9 3.3x 3.3 0
 20e-9 0 3.3 0"

windowWaveform short_row "[windowHeader]
 0 0 3.3 0
 10e-9 3.3 3.3
 20e-9 0 3.3 0"

windowWaveform not_a_number "[windowHeader]
 0 0 3.3 0
 10e-9 nan 3.3 0
 20e-9 0 3.3 0"

windowWaveform wrong_vector " time v(xguard.fire2) v(xguard.dp) v(xguard.dn)
 0 0 3.3 0
 20e-9 0 3.3 0"

windowWaveform header_only [windowHeader]

windowWaveform time_backwards [windowRows {
    {0 0 3.3 0}
    {10e-9 0 3.3 0}
    {9e-9 3.3 3.3 0}
    {20e-9 3.3 3.3 0}
}]
