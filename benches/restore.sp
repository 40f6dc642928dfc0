Addleak reset restore and off-state leakage
* ==============================================================================
* restore.sp   Reset switch from a node at 0 V, then its leakage
* ==============================================================================
.option num_threads=1

* supplies and reference
vsup    vdd_src 0 {vdd}
rsup    vdd_src vdd 1
vref_in vri_src 0 {vri}
rri     vri_src vri 100
xladder vri vpre vref 0 ladder

* clock runs and RST_N stays low, so the switch is on from the start
vclk    clk_src 0 pulse(0 {vdd} 0 5n 5n 995n 2u)
rclk    clk_src clk 200
vrst    rst_src 0 0
rrst    rst_src rst_n 1k
vrng    rng_src 0 0
rrng    rng_src range_q 1k
vrch    rch_src 0 0
rrch    rch_src recharge 1k

* node at 0 V, loaded as in the loop
xphase  clk rst_n range_q recharge clk_s pre_b sh_l sh_h rst_b vdd 0 phase_gen
xdac    node vpre pre_b sh_l sh_h vri vdd 0 dac
xdiode  node 0 sense_diode
xreset  node vref rst_b vdd reset_switch
cwire_node node 0 20f
.ic v(node)=0

* off switch with its node held 30 mV below V_REF
vhigh   off_src 0 {vdd}
roff    off_src off_gate 1k
vleak   vref held 0.03
xoff    held vref off_gate vdd reset_switch

.tran 10n 40u
.save v(node) v(vref) i(vleak)

.control
run
let err = abs(v(node) - v(vref))
meas tran t_settle when err=1e-4 fall=last
meas tran leak avg i(vleak) from=30u to=40u
meas tran final_err avg err from=30u to=40u
if t_settle > 0
  let cycles = t_settle / 2e-6
  echo "settle_cycles = $&cycles"
else
  echo "restore: node never came within 0.1 mV of V_REF"
end
let leak_pa = abs(leak) * 1e12
let final_mv = final_err * 1e3
echo "final_error_mv = $&final_mv"
echo "leak_pa = $&leak_pa"
.endc
.end
