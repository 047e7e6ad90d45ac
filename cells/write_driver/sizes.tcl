# Write driver device sizes
# Each entry gives the device type, the width of one finger and the gate length
# in um, and the number of fingers of each device.
#
# The column mux's transmission gate sets most of the write time. On the write
# bench at ss_cold, devices of 4 x 20 um still take 0.95 ns to bring the line
# to 0.1 VDD, against 0.99 ns for these, so wider devices buy little.

set sizes {
    enable {type n w 5.0 l 0.15 fingers 4}
    data   {type n w 5.0 l 0.15 fingers 4}
}
