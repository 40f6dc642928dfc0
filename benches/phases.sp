Addleak phases: no share on a stale RECHARGE, complete resets
* ==============================================================================
* phases.sp   Phase generator, sampler, bank and DAC on a set COMP sequence
* ==============================================================================
.option num_threads=1
.include $ROOT/benches/charge_fixture.spice
.include $ROOT/spice/addleak_logic.spice
.model addleak_logic_model d_cosim(simulation="$ROOT/build/logic/addleak_logic.so")

vrng    rng_src 0 {range*vdd}
rrng    rng_src range 1k

* COMP of cycles 2 to 7 is 1 0 0 1 1 0, set 20 ns after each CLK rise as the latch would.
* Cycles 0 and 1, from 6 us, let RANGE_Q settle after reset.
vcomp   comp_src 0 pwl(0 0 10020n 0 10025n {vdd} 12020n {vdd} 12025n 0 16020n 0 16025n {vdd}
+ 20020n {vdd} 20025n 0)
rcomp   comp_src comp 1k

xlogic  clk_s rst_n comp clk range recharge range_q valid
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 vdd 0 addleak_logic_io

.tran 20n 26u
.save v(qacc) v(vri) v(vdd) v(clk) v(clk_s) v(vref) v(vrst) v(vpre) v(xdac.top_l) v(xdac.top_h)
+ v(xphase.sh_open) v(xphase.sh_close_b) v(xbank.rst) v(xbank.chg_b_drv)
+ v(xdac.pre) v(xdac.rst_dac) v(xdac.sh_l_drv)

.control
run
meas tran vri_level avg v(vri) from=6u to=26u
let half = vri_level / 2
meas tran vdd_level avg v(vdd) from=6u to=26u
let half_vdd = vdd_level / 2

* ------------------------------------------------------------------------------
* Charge into the node in each cycle, CLK rise to CLK rise
* ------------------------------------------------------------------------------
meas tran a0 find v(qacc) at=10u
meas tran a1 find v(qacc) at=12u
meas tran a2 find v(qacc) at=14u
meas tran a3 find v(qacc) at=16u
meas tran a4 find v(qacc) at=18u
meas tran a5 find v(qacc) at=20u
meas tran a6 find v(qacc) at=22u
meas tran a7 find v(qacc) at=24u
let q0 = (a1 - a0) * 1e-12
let q1 = (a2 - a1) * 1e-12
let q2 = (a3 - a2) * 1e-12
let q3 = (a4 - a3) * 1e-12
let q4 = (a5 - a4) * 1e-12
let q5 = (a6 - a5) * 1e-12
let q6 = (a7 - a6) * 1e-12
* Cycles 4 and 8 follow a 0 decision and hold only the leakage of the
* DAC's own junctions on the node, which a stale share would add to.
let packet = (q0 + q3 + q4) / 3
let idle = (q2 + q6) / 2
let stale = max(abs(q1 - idle), abs(q5 - idle))
let stale_pct = 100 * stale / packet
let packet_fc = packet * 1e15
let dac_leak_pa = -idle / 2e-6 * 1e12
let spread_pct = 100 * (max(q0, max(q3, q4)) - min(q0, min(q3, q4))) / packet
echo "packet_fc = $&packet_fc"
echo "stale_share_pct = $&stale_pct"
echo "packet_spread_pct = $&spread_pct"
echo "dac_leak_pa = $&dac_leak_pa"

* ------------------------------------------------------------------------------
* Phase timing in cycle 2, from the CLK rise
* ------------------------------------------------------------------------------
meas tran t_clk   when v(clk)=0.8 td=9.9u rise=1
meas tran t_clk_s when v(clk_s)=0.8 td=9.9u rise=1
meas tran t_open  when v(xphase.sh_open)=0.8 td=9.9u rise=1
meas tran t_close when v(xphase.sh_close_b)=0.8 td=9.9u fall=1
let clk_s_ns = (t_clk_s - t_clk) * 1e9
let share_open_ns = (t_open - t_clk_s) * 1e9
let share_close_ns = (t_clk + 1e-6 - t_close) * 1e9
echo "clk_s_delay_ns = $&clk_s_ns"
echo "share_after_clk_s_ns = $&share_open_ns"
echo "share_before_clk_fall_ns = $&share_close_ns"

* switch gates in cycle 2: share off to top-plate reset on, and each reset
* off before its charge path opens
meas tran t_share_off when v(xdac.sh_l_drv)=$&half td=9.9u fall=1
meas tran t_rdac_on   when v(xdac.rst_dac)=$&half td=9.9u rise=1
meas tran t_rdac_off  when v(xdac.rst_dac)=$&half td=9.9u fall=1
meas tran t_pre_on    when v(xdac.pre)=$&half td=10.5u rise=1
meas tran t_rbank_off when v(xbank.rst)=$&half td=10.5u fall=1
meas tran t_chg_on    when v(xbank.chg_b_drv)=$&half td=10.5u fall=1
let share_reset_ns = (t_rdac_on - t_share_off) * 1e9
let reset_charge_ns = min(t_pre_on - t_rdac_off, t_chg_on - t_rbank_off) * 1e9
echo "share_before_reset_ns = $&share_reset_ns"
echo "reset_before_charge_ns = $&reset_charge_ns"

* CHG against the CLK low phase of cycle 2, each at its own mid-swing
meas tran t_clk_fall when v(clk)=$&half_vdd td=10.5u fall=1
meas tran t_clk_rise when v(clk)=$&half_vdd td=10.5u rise=1
meas tran t_chg_off  when v(xbank.chg_b_drv)=$&half td=10.5u rise=1
let chg_excess_ns = ((t_chg_off - t_chg_on) - (t_clk_rise - t_clk_fall)) * 1e9
echo "chg_excess_ns = $&chg_excess_ns"

* ------------------------------------------------------------------------------
* Levels at the end of each reset, cycles 2 to 7
* ------------------------------------------------------------------------------
* The bank and the top plates are read 5 ns before their reset switches
* open, each against V_RST at that time, and the bank again as its charge
* starts, after the reset switch has left its channel charge on it. V_RST
* is read as CHG starts and again at the next CLK rise, by which time it has
* had the whole low phase to settle. V_REF is read at each CLK rise, and
* its change over the last 100 ns of each reset shows whether any reset
* charge still reaches it.
let bank = vector(6)
let top_l = vector(6)
let top_h = vector(6)
let bank_error = vector(6)
let bank_step = vector(6)
let top_error = vector(6)
let vref_rise = vector(6)
let vref_drift = vector(6)
let vrst_settle = vector(6)
let cycle = 0
while cycle < 6
  let t_from = 10.5u + 2u * cycle
  let t_chg = -1
  let t_off = -1
  let t_bank_off = -1
  meas tran t_chg when v(xbank.chg_b_drv)=$&half td=$&t_from fall=1
  meas tran t_off when v(xdac.rst_dac)=$&half td=$&t_from fall=1
  meas tran t_bank_off when v(xbank.rst)=$&half td=$&t_from fall=1
  if t_chg < t_from | t_off < t_from | t_bank_off < t_from
    echo "error: no reset end or charge start in cycle $&cycle"
  end
  let t_top = t_off - 5n
  let t_ref = t_bank_off - 5n
  meas tran level find v(vpre) at=$&t_chg
  let bank[cycle] = level
  meas tran level find v(vrst) at=$&t_ref
  let bank_step[cycle] = bank[cycle] - level
  meas tran level_bank find v(vpre) at=$&t_ref
  let bank_error[cycle] = abs(level_bank - level)
  meas tran level find v(xdac.top_l) at=$&t_top
  let top_l[cycle] = level
  meas tran level find v(xdac.top_h) at=$&t_top
  let top_h[cycle] = level
  meas tran level find v(vrst) at=$&t_top
  let top_error[cycle] = max(abs(top_l[cycle] - level), abs(top_h[cycle] - level))
  let t_late = 10.995u + 2u * cycle
  meas tran level find v(vref) at=$&t_late
  let vref_drift[cycle] = level
  let t_late = 10.895u + 2u * cycle
  meas tran level find v(vref) at=$&t_late
  let vref_drift[cycle] = abs(vref_drift[cycle] - level)
  let t_next = 12u + 2u * cycle
  meas tran level find v(vref) at=$&t_next
  let vref_rise[cycle] = level
  meas tran level find v(vrst) at=$&t_chg
  let vrst_settle[cycle] = level
  meas tran level find v(vrst) at=$&t_next
  let vrst_settle[cycle] = abs(vrst_settle[cycle] - level)
  let cycle = cycle + 1
end
let bank_mv = bank * 1e3
let top_l_mv = top_l * 1e3
let top_h_mv = top_h * 1e3
print bank_mv top_l_mv top_h_mv
let spread = max(vecmax(bank_mv) - vecmin(bank_mv), max(vecmax(top_l_mv) - vecmin(top_l_mv), vecmax(top_h_mv) - vecmin(top_h_mv)))
let residual = max(vecmax(bank_error), vecmax(top_error)) * 1e3
let drift = vecmax(vref_drift) * 1e3
let vrst_mv = vecmax(vrst_settle) * 1e3
echo "level_spread_mv = $&spread"
echo "reset_residual_mv = $&residual"
echo "vref_drift_mv = $&drift"
echo "vrst_settle_mv = $&vrst_mv"
let step = vecmax(abs(bank_step)) * 1e3
echo "bank_step_mv = $&step"

* V_REF after a share against after none, cycles 2 to 7
let after_one = (vref_rise[0] + vref_rise[3] + vref_rise[4]) / 3
let after_zero = (vref_rise[1] + vref_rise[2] + vref_rise[5]) / 3
let vref_pattern_uv = (after_one - after_zero) * 1e6
echo "vref_pattern_uv = $&vref_pattern_uv"
.endc
.end
