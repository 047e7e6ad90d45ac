* Offset bench control

* end of the decision window, and the decision time of the 100 mV reads
.csparam t_decide={t_delay + t_edge + t_window}
.csparam t_read={t_delay + t_edge / 2 + t_resolve}

.control
* Bookkeeping lives in the const plot, because every tran opens a new plot.
setplot const
let lo = -0.25
let hi = 0.25
let step = 0
let undecided_step = 0

* bisect, deciding at the end of the enable window
* An undecided step leaves the bracket as it was and every later step would
* repeat it, so the search ends at the first one.
while (step lt 13) & (undecided_step eq 0)
  let mid = (lo + hi) / 2
  alterparam vd = $&mid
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

* print the offset only when every step decided and the result is inside the range
let lo_mv = 1000 * lo
let hi_mv = 1000 * hi
let at_end = (lo eq -0.25) | (hi eq 0.25)
if undecided_step gt 0
  echo "offset: step $&undecided_step of 13 undecided, bracket $&lo_mv .. $&hi_mv mV, no figure"
else
  if at_end
    echo "offset: the search ended at the range end, bracket $&lo_mv .. $&hi_mv mV, no figure"
  else
    let offset_mv = (lo_mv + hi_mv) / 2
    print offset_mv
  end
end

* both signs of 100 mV, judged 1 ns after SAE crosses half the supply
* The split is taken with the right output first, so a wrong decision is negative.
let good = 0
let split_100mv_mv = 1e6
foreach sign 1 -1
  let vd_now = $sign * 0.1
  alterparam vd = $&vd_now
  reset
  tran 5p $&t_read
  let last = length(time) - 1
  let vs = v(vdd)[last]
  let v_win = (1 + $sign) / 2 * v(out)[last] + (1 - $sign) / 2 * v(outb)[last]
  let v_lose = (1 - $sign) / 2 * v(out)[last] + (1 + $sign) / 2 * v(outb)[last]
  let ok = (v_win gt 0.9 * vs) & (v_lose lt 0.1 * vs)
  let split_mv = 1000 * (v_win - v_lose)
  set ok_s = "$&ok"
  set split_s = "$&split_mv"
  setplot const
  destroy all
  let good = good + $ok_s
  if $split_s lt split_100mv_mv
    let split_100mv_mv = $split_s
  end
end
let resolved_100mv = good eq 2
print resolved_100mv
print split_100mv_mv
.endc
