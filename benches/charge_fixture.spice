* ==============================================================================
* charge_fixture.spice   Packet path with a charge meter on the DAC output
* ==============================================================================

* supplies and reference
vsup    vdd_src 0 {vdd}
rsup    vdd_src vdd 1
vref_in vri_src 0 {vri}
rri     vri_src vri 100
xladder vri vtap vref vrst rst 0 addleak_ladder
cwire_vtap vtap 0 30f
cwire_vref vref 0 30f
cwire_vrst vrst 0 30f

* clock and reset released at 5 us
vclk    clk_src 0 pulse(0 {vdd} 0 5n 5n 995n 2u)
rclk    clk_src clk 200
vrstn   rst_src 0 pwl(0 0 4990n 0 5000n {vdd})
rrst    rst_src rst_n 1k

* packet path
xphase  clk rst_n range_q recharge clk_s chg_b sh_l sh_h rst_bank_b rst_dac_b rst_b rst vdd 0 addleak_phase_gen
xbank   vtap vpre vrst chg_b rst_bank_b vri vdd 0 addleak_bank
xdac    dac_out vpre vrst chg_b sh_l sh_h rst_dac_b vri vdd 0 addleak_dac
xdiode  node 0 addleak_sense_diode
xreset  node vref rst_b vdd 0 addleak_reset_switch
cwire_node node 0 20f

* next stages: the buffer on the node and the clocked comparator, whose
* input filter also loads V_REF while the bank's kick settles
xbias   ibias vdd 0 addleak_bias
xbuffer node vbuf vbuf ibias vdd 0 addleak_buffer
xcomp   vbuf vref clk comp_out vdd 0 addleak_comparator
cwire_vbuf vbuf 0 20f
cwire_comp comp_out 0 10f

* charge into the node through the DAC's own pin, dummies included,
* integrated by the simulator itself: 1 V on qacc is 1 pC
vqmeas  dac_out node 0
fq      0 qacc vqmeas 1
cq      qacc 0 1p
rq      qacc 0 1e15
.ic v(qacc)=0
