Addleak phases: no share on a stale RECHARGE
* ==============================================================================
* phases.sp   Phase generator, sampler and DAC on a set COMP sequence
* ==============================================================================
.option num_threads=1
.include $ROOT/spice/addleak_logic.spice
.model addleak_logic_model d_cosim(simulation="$ROOT/build/logic/addleak_logic.so")

* supplies and reference
vsup    vdd_src 0 {vdd}
rsup    vdd_src vdd 1
vref_in vri_src 0 {vri}
rri     vri_src vri 100
xladder vri vpre_tap vref 0 ladder
vqmeas  vpre_tap vpre 0

* the charge drawn from V_PRE, integrated by the simulator itself: 1 V is 1 pF x 1 V
fq      0 qacc vqmeas 1
cq      qacc 0 1p
rq      qacc 0 1e15
.ic v(qacc)=0

* clock, reset released at 5 us, range
vclk    clk_src 0 pulse(0 {vdd} 0 5n 5n 995n 2u)
rclk    clk_src clk 200
vrst    rst_src 0 pwl(0 0 4990n 0 5000n {vdd})
rrst    rst_src rst_n 1k
vrng    rng_src 0 {range*vdd}
rrng    rng_src range 1k

* COMP of cycles 2 to 7 is 1 0 0 1 1 0, set 20 ns after each CLK rise as the latch would.
* Cycles 0 and 1 let RANGE_Q settle after reset.
vcomp   comp_src 0 pwl(0 0 10020n 0 10025n {vdd} 12020n {vdd} 12025n 0 16020n 0 16025n {vdd}
+ 20020n {vdd} 20025n 0)
rcomp   comp_src comp 1k

* blocks
xlogic  clk_s rst_n comp clk range recharge range_q valid
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 vdd 0 addleak_logic_io
xphase  clk rst_n range_q recharge clk_s pre_b sh_l sh_h rst_b vdd 0 phase_gen
xdac    node vpre pre_b sh_l sh_h vri vdd 0 dac
xdiode  node 0 sense_diode
xreset  node vref rst_b vdd reset_switch
cwire_node node 0 20f

.tran 20n 26u
.save v(qacc) v(recharge) v(sh_l) v(clk) v(clk_s) v(xphase.sh_open) v(xphase.sh_close_b)

.control
run
* charge drawn from V_PRE in each cycle, CLK rise to CLK rise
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
let packet = (q0 + q3 + q4) / 3
let stale = max(abs(q1), max(abs(q2), max(abs(q5), abs(q6))))
let stale_pct = 100 * stale / packet
let packet_fc = packet * 1e15
let spread_pct = 100 * (max(q0, max(q3, q4)) - min(q0, min(q3, q4))) / packet
echo "packet_fc = $&packet_fc"
echo "stale_share_pct = $&stale_pct"
echo "packet_spread_pct = $&spread_pct"

* phase timing in cycle 2, from the CLK rise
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
.endc
.end
