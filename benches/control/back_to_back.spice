* Back-to-back bench control

* decision times of the three reads at the rated cycle
.csparam t_read_a={t_delay + t_edge / 2 + t_resolve}
.csparam t_read_b={t_b + t_edge / 2 + t_resolve}
.csparam t_read_c={t_b + t_high + t_low + t_edge / 2 + t_resolve}
.csparam t_stop_reads={t_b + t_high + t_low + t_edge / 2 + t_resolve + 0.1n}

* width of the enable pulses, and the end of the decision window of a
* search step, where SAE starts to fall as in the offset bench
.csparam t_high_value={t_high}
.csparam t_search_value={t_window + t_edge}
.csparam t_decide={t_b + t_edge + t_window}

.control
* Bookkeeping lives in the const plot, because every tran opens a new plot.
setplot const
let wrong_reads = 0

* read +100, -100 and +100 mV in sequence, then the reverse
alterparam first_on = 1
alterparam third_on = 1
alterparam t_second = $&t_high_value
foreach first 1 -1
  let vd_first = $first * 0.1
  let vd_second = -vd_first
  alterparam vd_a = $&vd_first
  alterparam vd_b = $&vd_second
  alterparam vd_c = $&vd_first
  reset
  tran 5p $&t_stop_reads
  let vs = v(vdd)[0]
  meas tran out_a find v(out) at=$&t_read_a
  meas tran outb_a find v(outb) at=$&t_read_a
  meas tran out_b find v(out) at=$&t_read_b
  meas tran outb_b find v(outb) at=$&t_read_b
  meas tran out_c find v(out) at=$&t_read_c
  meas tran outb_c find v(outb) at=$&t_read_c

  * judge each read with the winner above 0.9 VDD and the loser below 0.1 VDD
  let high = 0.9 * vs
  let low = 0.1 * vs
  let up = ($first + 1) / 2
  let down = 1 - up
  let ok_a = up * ((out_a gt high) & (outb_a lt low)) + down * ((outb_a gt high) & (out_a lt low))
  let ok_b = down * ((out_b gt high) & (outb_b lt low)) + up * ((outb_b gt high) & (out_b lt low))
  let ok_c = up * ((out_c gt high) & (outb_c lt low)) + down * ((outb_c gt high) & (out_c lt low))
  echo "back_to_back: reads from $first x 100 mV, correct $&ok_a $&ok_b $&ok_c"
  let wrong_now = 3 - ok_a - ok_b - ok_c
  set wrong_s = "$&wrong_now"
  setplot const
  destroy all
  let wrong_reads = wrong_reads + $wrong_s
end
let back_to_back_ok = wrong_reads eq 0
print back_to_back_ok

* search the trip point with no prior read, then after +100 mV and after -100 mV
* Each step reads the trial input in the offset bench's window, one rated
* cycle after the prior read.
alterparam third_on = 0
alterparam t_second = $&t_search_value
let searched = 0
let trip_none = 0
let trip_after_pos = 0
let trip_after_neg = 0
foreach prior 0 1 -1
  let first_now = abs($prior)
  let vd_prior = $prior * 0.1
  alterparam first_on = $&first_now
  alterparam vd_a = $&vd_prior
  let lo = -0.25
  let hi = 0.25
  let step = 0
  let undecided_step = 0
  while (step lt 13) & (undecided_step eq 0)
    let mid = (lo + hi) / 2
    alterparam vd_b = $&mid
    alterparam vd_c = $&mid
    reset
    tran 5p $&t_decide
    let last = length(time) - 1
    let vs = v(vdd)[last]
    let verdict = ((v(out)[last] gt 0.9 * vs) & (v(outb)[last] lt 0.1 * vs)) - ((v(outb)[last] gt 0.9 * vs) & (v(out)[last] lt 0.1 * vs))
    set verdict_s = "$&verdict"
    setplot const
    destroy all
    let step = step + 1
    if $verdict_s gt 0
      let hi = mid
    end
    if $verdict_s lt 0
      let lo = mid
    end
    if $verdict_s eq 0
      let undecided_step = step
    end
  end

  * keep the trip point only when every step decided inside the range
  let lo_mv = 1000 * lo
  let hi_mv = 1000 * hi
  let at_end = (lo eq -0.25) | (hi eq 0.25)
  if (undecided_step gt 0) | at_end
    echo "history: after $prior x 100 mV, step $&undecided_step of 13 undecided or range end, bracket $&lo_mv .. $&hi_mv mV, no figure"
  else
    let trip_mv = (lo_mv + hi_mv) / 2
    echo "history: trip point $&trip_mv mV after $prior x 100 mV"
    let searched = searched + 1
    if $prior eq 0
      let trip_none = trip_mv
    end
    if $prior gt 0
      let trip_after_pos = trip_mv
    end
    if $prior lt 0
      let trip_after_neg = trip_mv
    end
  end
end

* print the larger shift only when all three searches gave a trip point
if searched eq 3
  let shift_pos = abs(trip_after_pos - trip_none)
  let shift_neg = abs(trip_after_neg - trip_none)
  let history_mv = shift_pos
  if shift_neg gt shift_pos
    let history_mv = shift_neg
  end
  print history_mv
else
  echo "history: no figure, $&searched of 3 searches gave a trip point"
end
.endc
