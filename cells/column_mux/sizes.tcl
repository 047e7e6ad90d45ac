# Column mux device sizes
# Each entry gives the device type, the width of one finger and the gate length
# in um, and the number of fingers of each device. Each pass device is drawn as
# two units of two fingers.

set sizes {
    pass_n {type n w 0.42 l 0.15 fingers 4}
    pass_p {type p w 0.42 l 0.35 fingers 4}
}
