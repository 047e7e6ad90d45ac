* Bench timing

* rated cycle of the amplifier
.param t_high=1.5n t_low=3n

* first enable rise and its edges
.param t_delay=1n t_edge=50p

* decision window of the offset search, and decision time of a 100 mV read
* after SAE crosses half supply
.param t_window=4n t_resolve=1n
