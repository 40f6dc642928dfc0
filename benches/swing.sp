Addleak precharge-to-threshold swing
* ==============================================================================
* swing.sp   Top plates against V_REF as the precharge opens
* ==============================================================================
.option num_threads=1
.include $ROOT/benches/charge_fixture.spice
.include $ROOT/benches/dac_pattern.spice

* the bank and the groups are reset on every cycle, so the swing is set
* within a cycle; twelve cycles after release hold shares and idle cycles
* of both patterns
.tran 20n 30.5u
.save v(vref) v(vri) v(xdac.pre) v(xdac.top_l) v(xdac.top_h)

.control
run
meas tran vri_level avg v(vri) from=6u to=30u
let half = vri_level / 2

let swing = 10
let cycle = 0
while cycle < 12
  let t_from = 5.95u + 2u * cycle
  let t_open = -1
  meas tran t_open when v(xdac.pre)=$&half td=$&t_from fall=1
  if t_open < t_from
    echo "error: the precharge gates did not open in cycle $&cycle"
  end
  let t_read = t_open + 5n
  meas tran level_l find v(xdac.top_l) at=$&t_read
  meas tran level_h find v(xdac.top_h) at=$&t_read
  meas tran level_ref find v(vref) at=$&t_read
  let swing = min(swing, min(level_l, level_h) - level_ref)
  let cycle = cycle + 1
end
echo "swing_v = $&swing"
.endc
.end
