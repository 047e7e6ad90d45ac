# Precharge device sizes
# Each entry gives the device type, the width of one finger and the gate length
# in um, and the number of fingers of each device. The pair and the equaliser
# share one strip, so they share the type, the width and the length.

set sizes {
    precharge {type p w 0.42 l 0.35 fingers 4}
    equaliser {type p w 0.42 l 0.35 fingers 4}
}
