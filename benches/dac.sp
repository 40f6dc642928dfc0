Addleak DAC charge per pulse
* ==============================================================================
* dac.sp   Bank and DAC packets on the loop's phases into the sense diode
* ==============================================================================
.option num_threads=1
.include $ROOT/benches/charge_fixture.spice
.include $ROOT/benches/dac_pattern.spice

.tran 20n 206.5u
.save v(qacc) v(node) v(vref) v(vri) v(range_q) v(xdac.pre) v(xdac.top_l) v(xdac.top_h)

.control
run
meas tran vri_level avg v(vri) from=6u to=206u
let half = vri_level / 2

* ------------------------------------------------------------------------------
* Charge into the node per pulse over the pattern's cycles
* ------------------------------------------------------------------------------
meas tran range_avg avg v(range_q) from=6u to=206u
let pulses = pulses_l
let cycles = cycles_l
if range_avg > 0.9
  let pulses = pulses_h
  let cycles = cycles_h
end
let t_end = 6u + cycles * 2u
meas tran qstart find v(qacc) at=6u
meas tran qend find v(qacc) at=$&t_end
let q_fc = (qend - qstart) * 1e-12 / pulses * 1e15
echo "q_fc = $&q_fc"

* the pattern must match the leakage, or the node walks away from V_REF;
* V_REF is read at a CLK rise, clear of the resets' kicks
meas tran node_start find v(node) at=6u
meas tran node_end find v(node) at=$&t_end
meas tran node_avg avg v(node) from=6u to=$&t_end
meas tran vref_settled find v(vref) at=$&t_end
let node_drift_mv = (node_end - node_start) * 1e3
let node_offset_mv = (node_avg - vref_settled) * 1e3
echo "node_drift_mv = $&node_drift_mv"
echo "node_offset_mv = $&node_offset_mv"

* ------------------------------------------------------------------------------
* Swing: top plates as the precharge gates open, against V_REF
* ------------------------------------------------------------------------------
let swing = 10
let cycle = 0
while cycle < cycles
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
