magic
tech sky130A
magscale 1 2
timestamp 1798167509
<< nmoslvt >>
rect 60 340 130 514
rect 186 340 256
<< ndiff >>
rect 7 502 60 5#4
