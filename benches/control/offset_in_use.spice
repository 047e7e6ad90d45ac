* Offset-in-use bench control

* end of the decision window of a search step, one rated cycle after the
* prior read, where SAE starts to fall as in the offset bench
.csparam t_decide={t_b + t_edge + t_window}

.control
* Bookkeeping lives in the const plot, because every tran opens a new plot.
setplot const

* search the trip point after a +100 mV read, then after a -100 mV read
* Each step reads the trial input in the offset bench's window, one rated
* cycle after the prior read.
foreach prior 1 -1
  let vd_prior = $prior * 0.1
  alterparam vd_a = $&vd_prior
  let lo = -0.25
  let hi = 0.25
  let step = 0
  let undecided_step = 0
  while (step lt 13) & (undecided_step eq 0)
    let mid = (lo + hi) / 2
    alterparam vd_b = $&mid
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

  * print the trip point only when every step decided inside the range
  let lo_mv = 1000 * lo
  let hi_mv = 1000 * hi
  let at_end = (lo eq -0.25) | (hi eq 0.25)
  if (undecided_step gt 0) | at_end
    echo "offset_in_use: after $prior x 100 mV, step $&undecided_step of 13 undecided or range end, bracket $&lo_mv .. $&hi_mv mV, no figure"
  else
    let trip_mv = (lo_mv + hi_mv) / 2
    if $prior gt 0
      let offset_after_pos_mv = trip_mv
      print offset_after_pos_mv
    else
      let offset_after_neg_mv = trip_mv
      print offset_after_neg_mv
    end
  end
end
.endc
