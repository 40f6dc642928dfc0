Addleak power by block
* ==============================================================================
* power.sp   Each block's draw on the loop's phases
* ==============================================================================
.option num_threads=1
.include $ROOT/benches/dac_pattern.spice

* ------------------------------------------------------------------------------
* One supply per block group, each with the loop bench's 1 Ohm
* ------------------------------------------------------------------------------
vs_buf   s_buf   0 {vdd}
rs_buf   s_buf   vdd_buf 1
vs_cmp   s_cmp   0 {vdd}
rs_cmp   s_cmp   vdd_cmp 1
vs_phase s_phase 0 {vdd}
rs_phase s_phase vdd_phase 1
vs_sw    s_sw    0 {vdd}
rs_sw    s_sw    vdd_sw 1
vs_lad   s_lad   0 {vri}
rs_lad   s_lad   vri_lad 100
vs_drv   s_drv   0 {vri}
rs_drv   s_drv   vri_drv 100

* clock and reset as in the loop bench
vclk    clk_src 0 pulse(0 {vdd} 0 5n 5n 995n 2u)
rclk    clk_src clk 200
vrstn   rst_src 0 pwl(0 0 4990n 0 5000n {vdd})
rrst    rst_src rst_n 1k

* ------------------------------------------------------------------------------
* Blocks, wired as in the analog top
* ------------------------------------------------------------------------------
xladder vri_lad vtap vref vrst rst 0 addleak_ladder
cwire_vtap vtap 0 30f
cwire_vref vref 0 30f
cwire_vrst vrst 0 30f
xphase  clk rst_n range_q recharge clk_s chg_b sh_l sh_h rst_bank_b rst_dac_b rst_b rst vdd_phase 0 addleak_phase_gen
xbank   vtap vpre vrst chg_b rst_bank_b vri_drv vdd_sw 0 addleak_bank
xdac    node vpre vrst chg_b sh_l sh_h rst_dac_b vri_drv vdd_sw 0 addleak_dac
xdiode  node 0 addleak_sense_diode
xreset  node vref rst_b vdd_sw 0 addleak_reset_switch
cwire_node node 0 20f
xbias   ibias vdd_buf 0 addleak_bias
xbuffer node vbuf vbuf ibias vdd_buf 0 addleak_buffer
cwire_vbuf vbuf 0 20f
xcomp   vbuf vref clk comp vdd_cmp 0 addleak_comparator
cwire_comp comp 0 10f

.tran 20n 198u
.save v(s_buf) v(vri_lad) v(vri_drv) i(vs_buf) i(vs_cmp) i(vs_phase) i(vs_sw) i(vs_lad) i(vs_drv)

.control
run
meas tran i_buf avg i(vs_buf) from=6u to=198u
meas tran i_cmp avg i(vs_cmp) from=6u to=198u
meas tran i_phase avg i(vs_phase) from=6u to=198u
meas tran i_sw avg i(vs_sw) from=6u to=198u
meas tran i_lad avg i(vs_lad) from=6u to=198u
meas tran i_drv avg i(vs_drv) from=6u to=198u
meas tran v_dd avg v(s_buf) from=6u to=198u
meas tran v_lad avg v(vri_lad) from=6u to=198u
meas tran v_drv avg v(vri_drv) from=6u to=198u

* power into each group, VRI's at its pins as in the loop bench
let bias_buffer_uw = -i_buf * v_dd * 1e6
let comparator_uw = -i_cmp * v_dd * 1e6
let phase_gen_uw = -i_phase * v_dd * 1e6
let switches_uw = -i_sw * v_dd * 1e6
let ladder_bank_uw = -i_lad * v_lad * 1e6
let drivers_uw = -i_drv * v_drv * 1e6
let total_uw = bias_buffer_uw + comparator_uw + phase_gen_uw + switches_uw + ladder_bank_uw + drivers_uw
echo "bias_buffer_uw = $&bias_buffer_uw"
echo "comparator_uw = $&comparator_uw"
echo "phase_gen_uw = $&phase_gen_uw"
echo "switches_uw = $&switches_uw"
echo "ladder_bank_uw = $&ladder_bank_uw"
echo "drivers_uw = $&drivers_uw"
echo "total_uw = $&total_uw"
.endc
.end
