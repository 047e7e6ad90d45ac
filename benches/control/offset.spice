.control
* Bookkeeping lives in the const plot, because every tran opens a new plot.
setplot const
let lo = -0.25
let hi = 0.25
let undecided = 0
let step = 0

* bisect, deciding at the end of the 4 ns enable window
while step lt 13
  let mid = (lo + hi) / 2
  alterparam vd = $&mid
  reset
  tran 5p 5.05n
  let last = length(time) - 1
  let vs = v(vdd)[last]
  let verdict = ((v(out)[last] gt 0.9 * vs) & (v(outb)[last] lt 0.1 * vs)) - ((v(outb)[last] gt 0.9 * vs) & (v(out)[last] lt 0.1 * vs))
  set verdict_s = "$&verdict"
  setplot const
  destroy all
  if $verdict_s gt 0
    let hi = mid
  end
  if $verdict_s lt 0
    let lo = mid
  end
  if $verdict_s eq 0
    let undecided = undecided + 1
  end
  let step = step + 1
end

* print the offset only when every step decided and the result is inside the range
let at_end = (lo eq -0.25) | (hi eq 0.25)
if (undecided eq 0) & (at_end eq 0)
  let offset_mv = 1000 * (lo + hi) / 2
  print offset_mv
else
  echo "offset: no figure ($&undecided undecided steps, range end $&at_end)"
end

* both signs of 100 mV, judged 1 ns after SAE crosses half the supply
let good = 0
foreach sign 1 -1
  let vd_now = $sign * 0.1
  alterparam vd = $&vd_now
  reset
  tran 5p 2.025n
  let last = length(time) - 1
  let vs = v(vdd)[last]
  let v_win = (1 + $sign) / 2 * v(out)[last] + (1 - $sign) / 2 * v(outb)[last]
  let v_lose = (1 - $sign) / 2 * v(out)[last] + (1 + $sign) / 2 * v(outb)[last]
  let ok = (v_win gt 0.9 * vs) & (v_lose lt 0.1 * vs)
  set ok_s = "$&ok"
  setplot const
  destroy all
  let good = good + $ok_s
end
let resolved_100mv = good eq 2
print resolved_100mv
.endc
