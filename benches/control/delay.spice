.control
* SAE at half supply to the rising output at half supply, each polarity
setplot const
let delay_ns = 0
foreach sign 1 -1
  let vd_now = $sign * 0.1
  alterparam vd = $&vd_now
  reset
  tran 2p 4n
  let half = v(vdd)[0] / 2
  if $sign gt 0
    meas tran delay_s trig v(sae) val=$&half rise=1 targ v(out) val=$&half rise=1
  else
    meas tran delay_s trig v(sae) val=$&half rise=1 targ v(outb) val=$&half rise=1
  end
  set delay_str = "$&delay_s"
  setplot const
  destroy all
  let delay_ns = max(delay_ns, 1e9 * $delay_str)
end
print delay_ns
.endc
