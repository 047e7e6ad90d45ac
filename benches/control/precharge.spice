* Precharge bench control

* Each run writes one line of the pair to VSS and holds the other at VDD
* until the write switches open at t_delay - t_edge. PRE_B then crosses half
* swing falling at t_delay and rising t_phase later, and the run ends when
* PRE_B is back at VDD.
* pol = 1 writes BL low, pol = -1 writes BLB low.
.param pol=1
.csparam t_phase_given={t_phase}
.csparam t_start={t_delay}
.csparam t_rise={t_edge}

* range of the search, the bracket width at which it stops, and the split
* at which a phase passes
.csparam t_search_lo=0.1n
.csparam t_search_hi=10n
.csparam t_search_resolution=2p
.csparam split_limit=5m

.control
setplot const

* The first run takes the given phase, the second the longest phase of the
* search, and every later one bisects. Each run writes each polarity in turn
* and keeps the larger split and the larger distance of a line below VDD.
* The split at the end of a phase shrinks as the phase grows, since during
* the phase the lower line always gains on the higher one, so the passing
* phases form one interval.
let lo = t_search_lo
let hi = t_search_hi
let run = 0
let searching = 1
while searching
  if run eq 0
    let t_try = t_phase_given
  end
  if run eq 1
    let t_try = hi
  end
  if run gt 1
    let t_try = (lo + hi) / 2
  end
  let t_stop_try = t_start + t_try + t_rise / 2
  let split_worst = 0
  let below_worst = -1
  foreach pol_now 1 -1
    alterparam pol = $pol_now
    alterparam t_phase = $&t_try
    reset
    tran 5p $&t_stop_try
    let last = length(time) - 1
    let split_now = abs(v(bl)[last] - v(blb)[last])
    let below_now = v(vdd)[last] - min(v(bl)[last], v(blb)[last])
    set split_s = "$&split_now"
    set below_s = "$&below_now"
    setplot const
    destroy all
    if $split_s gt split_worst
      let split_worst = $split_s
    end
    if $below_s gt below_worst
      let below_worst = $below_s
    end
  end
  let try_ns = 1e9 * t_try
  let split_mv = 1000 * split_worst
  let below_mv = 1000 * below_worst

  * report the given phase
  if run eq 0
    let precharge_split_mv = split_mv
    let precharge_below_vdd_mv = below_mv
    echo "precharge: phase of $&try_ns ns, split $&split_mv mV, lower line $&below_mv mV below VDD (above it when negative)"
    print precharge_split_mv
    print precharge_below_vdd_mv
  end

  * check that the longest phase passes
  if run eq 1
    if split_worst ge split_limit
      echo "precharge: even a phase of $&try_ns ns leaves $&split_mv mV, no figure"
      let searching = 0
    end
  end

  * narrow the bracket
  if run gt 1
    let step = run - 1
    if split_worst lt split_limit
      let hi = t_try
      echo "precharge: step $&step, $&try_ns ns passes with $&split_mv mV"
    else
      let lo = t_try
      echo "precharge: step $&step, $&try_ns ns fails with $&split_mv mV"
    end
    if hi - lo le t_search_resolution
      let searching = 0
      let precharge_min_ns = 1e9 * hi
      let precharge_rated_ns = 1.2 * precharge_min_ns
      print precharge_min_ns
      print precharge_rated_ns
    end
  end
  let run = run + 1
end
.endc
