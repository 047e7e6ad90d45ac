* Energy bench control

* bounds of the measured cycle
.csparam t_begin={t_delay + (cycles - 1) * (t_high + t_low)}
.csparam t_end={t_delay + cycles * (t_high + t_low)}

.control
* Nets of the cell that must repeat every cycle
* A net left out of this list is not checked for drift, so the list follows
* the nets of cells/sense_amp/sense_amp.sch.
set cell_nets = ( xdut.p xdut.q xdut.tail xdut.x xdut.xb out outb )

setplot const
let drift_limit_mv = 10
let energy_sum = 0
let drifted = 0

foreach sign 1 -1
  let vd_now = $sign * 0.1
  let vd_mv = $sign * 100
  alterparam vd = $&vd_now
  reset

  * keep only the last cycle, from one SAE rise to the next
  tran 2p $&t_end $&t_begin
  let last = length(time) - 1
  let vs = v(vdd)[0]

  * charge from VDD and from SAE
  * The SAE source takes most of its charge back when SAE falls, so only
  * the current out of it counts.
  meas tran q_vdd integ i(vdd) from=$&t_begin to=$&t_end
  let i_sae = -i(vsae)
  let i_sae_out = (i_sae + abs(i_sae)) / 2
  meas tran q_sae integ i_sae_out from=$&t_begin to=$&t_end
  let e_now = vs * (q_sae - q_vdd)

  * compare each net at both ends of the cycle
  let moved = 0
  let worst_mv = 0
  set worst_net = none
  foreach net $cell_nets
    let drift_mv = 1000 * (v($net)[last] - v($net)[0])
    if abs(drift_mv) gt abs(worst_mv)
      let worst_mv = drift_mv
      set worst_net = $net
    end
    if abs(drift_mv) gt drift_limit_mv
      echo "energy: $net drifted $&drift_mv mV over the last cycle with $&vd_mv mV input"
      let moved = moved + 1
    end
  end
  echo "energy: largest drift $&worst_mv mV on $worst_net with $&vd_mv mV input"

  set e_str = "$&e_now"
  set moved_str = "$&moved"
  setplot const
  destroy all
  let energy_sum = energy_sum + $e_str
  let drifted = drifted + $moved_str
end

* print the energy only when the cycle repeats
if drifted eq 0
  let energy_fj = 1e15 * energy_sum / 2
  print energy_fj
else
  echo "energy: no figure, $&drifted drifts beyond $&drift_limit_mv mV"
end
.endc
