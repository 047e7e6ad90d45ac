* Offset ramp bench control

* decision times of the first prior read and the first measured clock, and
* the period of a pair of clocks
.csparam t_first_prior={t_delay + t_edge + t_high}
.csparam t_first={t_delay + t_prior + t_edge + t_window}
.csparam t_pair_value={t_pair}

.control
* Bookkeeping lives in the const plot, because every tran opens a new plot.
setplot const

* ramp steps, margins and counts (V)
* The fine step of 0.25 mV sets the resolution, a quarter of the 1 mV floor
* of the agreement tolerance. A fine ramp over the whole range would take
* 2000 clock pairs, so a coarse and a medium ramp first narrow the window to
* 4 mV. The five ramps take 23, 13, 17, 11 and 17 pairs, 81 in all. The
* coarse ramp runs one step past +-250 mV at each end, because a crossing in
* a ramp's first or last step gives no figure.
let coarse_start = -0.275
let coarse_step = 0.025
let coarse_count = 23
let medium_step = 0.0025
let medium_margin = 0.0025
let fine_step = 0.00025
let fine_margin = 0.00075
let history_margin = 0.0125
let medium_count = floor((coarse_step + 2 * medium_margin) / medium_step + 1.5)
let fine_count = floor((medium_step + 2 * fine_margin) / fine_step + 1.5)
let history_count = floor(2 * history_margin / medium_step + 1.5)

* prior read before every measured clock (V)
* Each pair of clocks is a read of +100 mV on the way up, or of -100 mV on
* the way down, with SAE high for the rated 1.5 ns, then the measured clock
* with the offset bench's 4 ns window. Each is followed by the rated 3 ns low
* time, so a pair takes 11.7 ns and the fine ramp moves 21 mV/us. With plain
* clocks an amplifier whose trip point moves away from its last decision
* flips between + and - near its offset and has no single crossing. The mean
* of the two crossings cancels the part of the shift that follows the sign
* of the prior decision, but a shift common to both signs stays in the figure.
let prior_read = 0.1

* Locate with a 20 ps time step and measure with the bisection's 5 ps. The
* margins absorb any shift of the locating crossings, and a fine crossing
* outside its window gives no figure.
let locate_tstep = 20e-12
let fine_tstep = 5e-12

let bracket_lo = vector(6) * 0
let bracket_hi = vector(6) * 0
let failed = 0

* run five ramps, each placed by the bracket of a ramp before it
* The down ramps are centred on the fine up crossing, because the prior read
* of the other sign moves the crossing by up to history_margin less a step.
foreach stage 1 2 3 4 5
  if failed eq 0
    if $stage eq 1
      set ramp_name = "coarse up"
      let ramp_prior = prior_read
      let ramp_start = coarse_start
      let ramp_step = coarse_step
      let ramp_count = coarse_count
      let ramp_tstep = locate_tstep
    end
    if $stage eq 2
      set ramp_name = "medium up"
      let ramp_prior = prior_read
      let ramp_start = bracket_lo[1] - medium_margin
      let ramp_step = medium_step
      let ramp_count = medium_count
      let ramp_tstep = locate_tstep
    end
    if $stage eq 3
      set ramp_name = "fine up"
      let ramp_prior = prior_read
      let ramp_start = bracket_lo[2] - fine_margin
      let ramp_step = fine_step
      let ramp_count = fine_count
      let ramp_tstep = fine_tstep
    end
    if $stage eq 4
      set ramp_name = "medium down"
      let ramp_prior = -prior_read
      let ramp_start = (bracket_lo[3] + bracket_hi[3]) / 2 + history_margin
      let ramp_step = -medium_step
      let ramp_count = history_count
      let ramp_tstep = locate_tstep
    end
    if $stage eq 5
      set ramp_name = "fine down"
      let ramp_prior = -prior_read
      let ramp_start = bracket_hi[4] + fine_margin
      let ramp_step = -fine_step
      let ramp_count = fine_count
      let ramp_tstep = fine_tstep
    end

    * clock a prior read and a measured clock for each input level
    alterparam v_prior = $&ramp_prior
    alterparam v_start = $&ramp_start
    alterparam v_step = $&ramp_step
    reset
    let t_stop = t_first + (ramp_count - 1) * t_pair_value
    tran $&ramp_tstep $&t_stop

    * decide every measured clock at the end of its window with the bisection's rule
    * Each decision time is a breakpoint of an SAE source, so the first time
    * point past it less 1 fs is that instant. A prior read need not meet the
    * 0.9/0.1 rule in its 1.5 ns, but its outputs must end the right way round.
    let vs = v(vdd)[0]
    let points = length(time)
    let direction = (ramp_step gt 0) - (ramp_step lt 0)
    let prior_sign = (ramp_prior gt 0) - (ramp_prior lt 0)
    let k = 0
    let last_sign = 0
    let last_k = -1
    let changes = 0
    let before_k = -1
    let after_k = -1
    let wrong_way = 0
    let undecided = 0
    let crossed_priors = 0
    while k lt ramp_count
      let t_now = t_first_prior + k * t_pair_value
      let index = floor(mean(time lt (t_now - 1e-15)) * points + 0.5)
      let split = v(out)[index] - v(outb)[index]
      if prior_sign * split le 0
        let crossed_priors = crossed_priors + 1
      end

      let t_now = t_first + k * t_pair_value
      let index = floor(mean(time lt (t_now - 1e-15)) * points + 0.5)
      let out_now = v(out)[index]
      let outb_now = v(outb)[index]
      let verdict = ((out_now gt 0.9 * vs) & (outb_now lt 0.1 * vs)) - ((outb_now gt 0.9 * vs) & (out_now lt 0.1 * vs))
      if verdict eq 0
        let undecided = undecided + 1
      else
        if (last_sign ne 0) & (verdict ne last_sign)
          let changes = changes + 1
          let before_k = last_k
          let after_k = k
          if verdict ne direction
            let wrong_way = 1
          end
        end
        let last_sign = verdict
        let last_k = k
      end
      let k = k + 1
    end
    set changes_s = "$&changes"
    set before_s = "$&before_k"
    set after_s = "$&after_k"
    set wrong_s = "$&wrong_way"
    set undecided_s = "$&undecided"
    set crossed_s = "$&crossed_priors"
    setplot const
    destroy all

    * keep the crossing only when it is one sign change, the right way,
    * between adjacent decided clocks, inside the ramp, and every prior read
    * went the way it was meant to
    let start_mv = floor(1e6 * ramp_start + 0.5) / 1000
    let prior_mv = 1000 * ramp_prior
    let level_before = floor(1e6 * (ramp_start + $before_s * ramp_step) + 0.5) / 1000
    let level_after = floor(1e6 * (ramp_start + $after_s * ramp_step) + 0.5) / 1000
    let last_clock = ramp_count - 1
    if $changes_s ne 1
      echo "offset_ramp: $ramp_name ramp from $&start_mv mV after $&prior_mv mV reads has $changes_s sign changes among its decided clocks, $undecided_s of $&ramp_count clocks undecided, no figure"
      let failed = 1
    else
      if $wrong_s ne 0
        echo "offset_ramp: $ramp_name ramp changes sign the wrong way between $&level_before and $&level_after mV, no figure"
        let failed = 1
      else
        if ($after_s - $before_s) ne 1
          echo "offset_ramp: $ramp_name ramp has undecided clocks between $&level_before and $&level_after mV, so the crossing is not known within one step, no figure"
          let failed = 1
        else
          if ($before_s eq 0) | ($after_s eq last_clock)
            echo "offset_ramp: $ramp_name ramp crosses in its end step, between $&level_before and $&level_after mV, no figure"
            let failed = 1
          else
            if $crossed_s ne 0
              echo "offset_ramp: $ramp_name ramp from $&start_mv mV, $crossed_s of $&ramp_count prior reads of $&prior_mv mV did not end the right way round, no figure"
              let failed = 1
            else
              echo "offset_ramp: $ramp_name ramp after $&prior_mv mV reads crosses between $&level_before and $&level_after mV, $undecided_s of $&ramp_count clocks undecided"
              let bracket_lo[$stage] = ramp_start + $before_s * ramp_step
              let bracket_hi[$stage] = ramp_start + $after_s * ramp_step
              if ramp_step lt 0
                let bracket_lo[$stage] = ramp_start + $after_s * ramp_step
                let bracket_hi[$stage] = ramp_start + $before_s * ramp_step
              end
            end
          end
        end
      end
    end
  end
end

* print the mean of the fine crossings only when every ramp crossed
* ramp_history_mv is the trip point after +100 mV reads less that after
* -100 mV reads, positive when the trip point moves away from the last decision.
if failed eq 0
  let ramp_up_mv = 500 * (bracket_lo[3] + bracket_hi[3])
  let ramp_down_mv = 500 * (bracket_lo[5] + bracket_hi[5])
  let ramp_history_mv = ramp_up_mv - ramp_down_mv
  let offset_ramp_mv = (ramp_up_mv + ramp_down_mv) / 2
  print ramp_up_mv
  print ramp_down_mv
  print ramp_history_mv
  print offset_ramp_mv
end
.endc
