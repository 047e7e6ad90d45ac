.control
* one enable cycle from the precharged state back to it, each polarity
setplot const
let energy_sum = 0
foreach sign 1 -1
  let vd_now = $sign * 0.1
  alterparam vd = $&vd_now
  reset
  tran 2p 6n
  let vs = v(vdd)[0]
  meas tran q_vdd integ i(vdd) from=0.9n to=6n
  let i_sae = -i(vsae)
  let i_sae_out = (i_sae + abs(i_sae)) / 2
  meas tran q_sae integ i_sae_out from=1n to=3.05n
  let e_now = vs * (-q_vdd + q_sae)
  set e_str = "$&e_now"
  setplot const
  destroy all
  let energy_sum = energy_sum + $e_str
end
let energy_fj = 1e15 * energy_sum / 2
print energy_fj
.endc
