Addleak reset release step
* ==============================================================================
* release.sp   Node against V_REF after the reset switch opens
* ==============================================================================
.option num_threads=1

* supplies and reference
vsup    vdd_src 0 {vdd}
rsup    vdd_src vdd 1
vref_in vri_src 0 {vri}
rri     vri_src vri 100
xladder vri vtap vref vrst rst 0 addleak_ladder
cwire_vtap vtap 0 30f
cwire_vref vref 0 30f

* clock and reset as in the loop bench; no share, so the node only droops
vclk    clk_src 0 pulse(0 {vdd} 0 5n 5n 995n 2u)
rclk    clk_src clk 200
vrstn   rst_src 0 pwl(0 0 4990n 0 5000n {vdd})
rrst    rst_src rst_n 1k
vrng    rng_src 0 {range*vdd}
rrng    rng_src range_q 1k
vrch    rch_src 0 0
rrch    rch_src recharge 1k

* node loaded as in the loop
xphase  clk rst_n range_q recharge clk_s chg_b sh_l sh_h rst_bank_b rst_dac_b rst_b rst vdd 0 addleak_phase_gen
xbank   vtap vpre vrst chg_b rst_bank_b vri vdd 0 addleak_bank
xdac    node vpre vrst chg_b sh_l sh_h rst_dac_b vri vdd 0 addleak_dac
xdiode  node 0 addleak_sense_diode
xreset  node vref rst_b vdd 0 addleak_reset_switch
cwire_node node 0 20f
xbias   ibias vdd 0 addleak_bias
xbuffer node vbuf vbuf ibias vdd 0 addleak_buffer
cwire_vbuf vbuf 0 20f
xcomp   vbuf vref clk comp vdd 0 addleak_comparator
cwire_comp comp 0 10f
.ic v(node)={vri*11/30}

.tran 10n 6u
.save v(node) v(vref)

.control
run

* read just before cycle 0's decision, as the loop's threshold is read
meas tran node_level find v(node) at=5.99u
meas tran vref_level find v(vref) at=5.99u
let release_mv = (node_level - vref_level) * 1e3
echo "release_mv = $&release_mv"
.endc
.end
