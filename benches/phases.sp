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
xdac    node vpre pre_b sh_l sh_h vdd 0 dac
xdiode  node 0 sense_diode
xreset  node vref rst_b vdd reset_switch
cwire_node node 0 20f

.tran 20n 26u
.save i(vqmeas) v(recharge) v(sh_l)

.control
run
* charge drawn from V_PRE in each cycle, CLK rise to CLK rise
meas tran q0 integ i(vqmeas) from=10u to=12u
meas tran q1 integ i(vqmeas) from=12u to=14u
meas tran q2 integ i(vqmeas) from=14u to=16u
meas tran q3 integ i(vqmeas) from=16u to=18u
meas tran q4 integ i(vqmeas) from=18u to=20u
meas tran q5 integ i(vqmeas) from=20u to=22u
meas tran q6 integ i(vqmeas) from=22u to=24u
let packet = (q0 + q3 + q4) / 3
let stale = max(abs(q1), max(abs(q2), max(abs(q5), abs(q6))))
let stale_pct = 100 * stale / packet
let packet_fc = packet * 1e15
let spread_pct = 100 * (max(q0, max(q3, q4)) - min(q0, min(q3, q4))) / packet
echo "packet_fc = $&packet_fc"
echo "stale_share_pct = $&stale_pct"
echo "packet_spread_pct = $&spread_pct"
.endc
.end
