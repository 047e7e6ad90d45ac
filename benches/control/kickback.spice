* Kickback bench control

* precharge release, and the charge drawn from each line to measure it
.param t_release={t_delay / 2}
.param t_draw={t_release + 0.1n} t_draw_width={1n - t_edge} i_draw_on=10u
.csparam i_draw_on={i_draw_on}
.csparam q_draw={i_draw_on * (t_draw_width + t_edge)}
.csparam t_draw_begin={t_draw}
.csparam t_draw_end={t_draw + t_draw_width + 2 * t_edge + 0.1n}
.csparam t_draw_stop={t_draw + t_draw_width + 2 * t_edge + 0.2n}

* one rated cycle from the first SAE rise
.csparam t_fire={t_delay}
.csparam t_cycle_end={t_delay + t_high + t_low}

.control
setplot const
option interp

* measure the line capacitance with SAE low
* bitline_ff is the charge that leaves the load of BL (off-path cells and
* wire, counted at VLOAD_BL) while the draw pulls 10 fC from the floating
* line, divided by the fall of the line from VDD. The amplifier's input, the
* precharge switch and the sources are not in it.
alterparam vd = 0
alterparam fire = 0
alterparam i_draw = $&i_draw_on
reset
tran 1p $&t_draw_stop
meas tran bl_begin find v(bl) at=$&t_draw_begin
meas tran bl_end find v(bl) at=$&t_draw_end
meas tran blb_begin find v(blb) at=$&t_draw_begin
meas tran blb_end find v(blb) at=$&t_draw_end
meas tran q_load_bl integ i(vload_bl) from=$&t_draw_begin to=$&t_draw_end
meas tran q_load_blb integ i(vload_blb) from=$&t_draw_begin to=$&t_draw_end
let bitline_ff = -1e15 * q_load_bl / (bl_begin - bl_end)
let bitline_b_ff = -1e15 * q_load_blb / (blb_begin - blb_end)
let with_input_ff = 1e15 * q_draw / (bl_begin - bl_end)
let fall_mv = 1000 * (bl_begin - bl_end)
let draw_fc = 1e15 * q_draw
echo "kickback: BL fell $&fall_mv mV for $&draw_fc fC, $&with_input_ff fF with the amplifier's input"
echo "kickback: BLB load $&bitline_b_ff fF"
print bitline_ff
setplot const
destroy all

* fire SAE on a 100 mV split of each sign, and once more with SAE held low
* kickback_mv is the largest difference of V(BL) - V(BLB) between the two
* runs over one rated cycle from the first SAE rise, so drift from leakage
* does not count. option interp puts both runs on the same 1 ps grid, so
* their vectors subtract point by point.
alterparam i_draw = 0
let kickback_mv = 0
foreach sign 1 -1
  let vd_now = $sign * 0.1
  let vd_mv = $sign * 100
  alterparam vd = $&vd_now

  alterparam fire = 0
  reset
  tran 1p $&t_cycle_end $&t_fire
  let split_idle = v(bl) - v(blb)
  set idle_plot = $curplot

  alterparam fire = 1
  reset
  tran 1p $&t_cycle_end $&t_fire
  let kick_mv = 1000 * (v(bl) - v(blb) - {$idle_plot}.split_idle)
  let kick_abs = abs(kick_mv)
  let kick_max = vecmax(kick_abs)
  let peak = 0
  let i = 0
  while i lt length(kick_abs)
    if kick_abs[i] eq kick_max
      let peak = i
    end
    let i = i + 1
  end
  let kick_signed = kick_mv[peak]
  let peak_ps = 1e12 * (time[peak] - time[0])
  echo "kickback: $&vd_mv mV split, largest change $&kick_signed mV at SAE + $&peak_ps ps"
  set kick_s = "$&kick_max"

  setplot const
  destroy all
  if $kick_s gt kickback_mv
    let kickback_mv = $kick_s
  end
end
print kickback_mv
.endc
