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
xladder vri vtap vref vrst rst 0 addleak_ladder

* clock runs and RST_N stays low, so the switch is on from the start
vclk    clk_src 0 pulse(0 {vdd} 0 5n 5n 995n 2u)
rclk    clk_src clk 200
vrstn   rst_src 0 0
rrst    rst_src rst_n 1k
vrng    rng_src 0 0
rrng    rng_src range_q 1k
vrch    rch_src 0 0
rrch    rch_src recharge 1k

* node at 0 V, loaded as in the loop
xphase  clk rst_n range_q recharge clk_s chg_b sh_l sh_h rst_bank_b rst_dac_b rst_b rst vdd 0 addleak_phase_gen
xbank   vtap vpre vrst chg_b rst_bank_b vri vdd 0 addleak_bank
xdac    node vpre vrst chg_b sh_l sh_h rst_dac_b vri vdd 0 addleak_dac
xdiode  node 0 addleak_sense_diode
xreset  node vref rst_b vdd 0 addleak_reset_switch
cwire_node node 0 20f
.ic v(node)=0

* quiet copy of the settled V_REF level: a second ladder with its tie off,
* because V_REF itself follows the node while the tie holds it to V_RST
xquiet  vri quiet_pre quiet quiet_rst 0 0 addleak_ladder

* off switch with its node held 30 mV below the V_REF level, from the
* quiet copy, so that no kick on V_RST adds displacement current to the
* reading
vhigh   off_src 0 {vdd}
roff    off_src off_gate 1k
vleak   quiet held 0.03
xoff    held quiet off_gate vdd 0 addleak_reset_switch

.tran 10n 40u
.save v(node) v(quiet) i(vleak)

.control
run

* node against the quiet V_REF level just before each CLK rise, where the
* bank reset's kick on V_RST has settled; settled from the first rise after
* which every error stays under 0.1 mV
let rises = 19
let err = vector(rises)
let rise = 0
while rise < rises
  let t_read = 2u * (rise + 1) - 10n
  meas tran level_node find v(node) at=$&t_read
  meas tran level_ref find v(quiet) at=$&t_read
  let err[rise] = abs(level_node - level_ref)
  let rise = rise + 1
end
let settled = -1
let rise = rises - 1
while rise >= 0
  if err[rise] < 1e-4
    let settled = rise + 1
  else
    break
  end
  let rise = rise - 1
end
* a node that never stays within 0.1 mV over the reads is printed as one
* cycle more than the reads, so that the row fails and the leakage below is
* still read
if settled < 0
  let settled = rises + 1
end
echo "settle_cycles = $&settled"
let final_mv = err[rises - 1] * 1e3
echo "final_error_mv = $&final_mv"

* off-state leakage onto the held node
let leak = 1
meas tran leak avg i(vleak) from=30u to=40u
if leak < 1
  let leak_pa = abs(leak) * 1e12
  echo "leak_pa = $&leak_pa"
else
  echo "error: no leakage measured"
end
.endc
.end
