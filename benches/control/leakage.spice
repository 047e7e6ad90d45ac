* Leakage bench control

* No bitline load here. With both inputs held at VDD by ideal sources, the
* off-path cells would draw their leakage from those sources and not from the
* amplifier's VDD.

.control
* take the operating point as the settled state
* After a read, TAIL and the nodes between stacked devices creep for
* microseconds with SAE low, far longer than a transient of a few cycles.
op
let leakage_na = -1e9 * i(vdd)
print leakage_na
.endc
