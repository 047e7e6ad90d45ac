* Write bench control

* precharge release, and the write enable pulse
.param t_release={t_delay / 2} t_write=3n
.csparam t_we={t_delay}
.csparam t_stop={t_delay + t_write}

.control
* WE at half supply to the written column line at 0.1 VDD, each data value
* DIN = 1 must pull BLB low and DIN = 0 must pull BL low. write_ok is 1 when
* in both runs the written line ends below 0.1 VDD and the other line stays
* above 0.9 VDD while WE is high.
setplot const
let write_fall_ns = 0
let write_ok = 1
foreach bit 1 0
  alterparam din = $bit
  reset
  tran 2p $&t_stop
  let half = v(vdd)[0] / 2
  let low = v(vdd)[0] / 10
  if $bit gt 0
    let written = v(blb_col)
    let other = v(bl_col)
  else
    let written = v(bl_col)
    let other = v(blb_col)
  end
  meas tran fall_s trig v(we) val=$&half rise=1 targ written val=$&low fall=1
  meas tran other_min min other from=$&t_we to=$&t_stop
  meas tran written_end find written at=$&t_stop
  let fall_ns = 1e9 * fall_s
  let ok = (written_end lt low) & (other_min gt 9 * low)
  echo "write: DIN = $bit, written line at 0.1 VDD after $&fall_ns ns, at $&written_end V at the end, other line at least $&other_min V"
  set fall_str = "$&fall_ns"
  set ok_str = "$&ok"
  setplot const
  destroy all
  let write_fall_ns = max(write_fall_ns, $fall_str)
  let write_ok = write_ok & $ok_str
end
print write_fall_ns
print write_ok
.endc
