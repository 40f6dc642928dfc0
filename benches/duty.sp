Addleak DAC packet against clock duty
* ==============================================================================
* duty.sp   DAC packet at 49, 50 and 51 percent clock duty
* ==============================================================================
.option num_threads=1
.include $ROOT/benches/charge_fixture.spice
.include $ROOT/benches/dac_pattern.spice

.tran 20n 206.5u
.save v(qacc) v(node) v(range_q) v(clk_src) v(chg_b)

.control
let pulse_spec = @vclk[pulse]
let clk_level  = pulse_spec[1]
let half       = clk_level / 2

* ngspice ends a variable name only at a character outside letters, digits and
* the underscore, so the unit tails of the printed names are held in variables
set ns  = _ns
set fc  = _fc
set mv  = _mv
set pct = _pct

foreach duty 49 50 51

* ------------------------------------------------------------------------------
* Clock high time, edges and period as in the fixture
* ------------------------------------------------------------------------------
  * the high time at half swing is the pulse width plus one 5 ns edge
  let width = $duty * 20n - 5n
  alter @vclk[pulse] = [ 0 $&clk_level 0 5n 5n $&width 2u ]
  run

  * a failed measure leaves its vector as it was, so each one starts from -1e30
  let clk_high = -1e30
  let charge   = -1e30
  meas tran clk_high trig v(clk_src) val=$&half rise=1 td=99.5u targ v(clk_src) val=$&half fall=1 td=99.5u
  meas tran charge trig v(chg_b) val=$&half fall=1 td=100.5u targ v(chg_b) val=$&half rise=1 td=100.5u
  if clk_high < 0
    echo "error: no CLK high time in the $duty percent run"
  else
    let clk_high_ns = clk_high * 1e9
    echo "clk_high_$duty$ns = $&clk_high_ns"
  end
  if charge < 0
    echo "error: no CHG_B low time in the $duty percent run"
  else
    let charge_ns = charge * 1e9
    echo "charge_$duty$ns = $&charge_ns"
  end

* ------------------------------------------------------------------------------
* Charge into the node per pulse, cycles 0 to 99
* ------------------------------------------------------------------------------
  let qstart     = -1e30
  let qend       = -1e30
  let range_avg  = -1e30
  let node_start = -1e30
  let node_end   = -1e30
  meas tran range_avg avg v(range_q) from=6u to=206u
  let cycles = cycles_l
  if range_avg > 0.9
    let cycles = cycles_h
  end
  let t_end = 6u + cycles * 2u
  meas tran qstart find v(qacc) at=6u
  meas tran qend find v(qacc) at=$&t_end
  meas tran node_start find v(node) at=6u
  meas tran node_end find v(node) at=$&t_end

  if qstart < -1e29 | qend < -1e29 | range_avg < -1e29
    echo "error: no packet in the $duty percent run"
  else
    let pulses = pulses_l
    if range_avg > 0.9
      let pulses = pulses_h
    end
    let q_fc = (qend - qstart) * 1e-12 / pulses * 1e15
    echo "q_$duty$fc = $&q_fc"
    set packet_$duty = $&q_fc
  end

  * the fixed pattern balances the leakage at 50 percent only, and a drifting
  * node moves the share, so the drift is printed beside each packet
  if node_start < -1e29 | node_end < -1e29
    echo "error: no node drift in the $duty percent run"
  else
    let node_drift_mv = (node_end - node_start) * 1e3
    echo "node_drift_$duty$mv = $&node_drift_mv"
  end
end

* ------------------------------------------------------------------------------
* Packet change against 50 percent
* ------------------------------------------------------------------------------
if $?packet_49 & $?packet_50
  let shift = ($packet_49 / $packet_50 - 1) * 100
  echo "shift_49$pct = $&shift"
else
  echo "error: no shift at 49 percent, a packet is missing"
end
if $?packet_51 & $?packet_50
  let shift = ($packet_51 / $packet_50 - 1) * 100
  echo "shift_51$pct = $&shift"
else
  echo "error: no shift at 51 percent, a packet is missing"
end
.endc
.end
