Addleak bias start-up after a supply ramp
* ==============================================================================
* startup.sp   Bias current settling after a supply ramp
* ==============================================================================

.option num_threads=1

* Gear integration, because the trapezoidal rule rings on the ammeter current
* by about 1% from step to step and hides the settling.
.option method=gear

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------
vsupply vdd_source 0     pwl(0 0 1u {vdd})
rsupply vdd_source vdd   2
vvss    vss        0     0
vref_in vri_source 0     {vri}
rvri    vri_source vri   100

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
* Zero-volt sources are ammeters only.
vmeter_bias vdd vdd_bias 0
vmeter  ibias_out ibias 0

xbias   ibias_out vdd_bias vss             addleak_bias
cwire_ibias ibias vss 10f
xbuffer node vbuf vbuf ibias vdd vss       addleak_buffer

* ------------------------------------------------------------------------------
* Input node and load
* ------------------------------------------------------------------------------
xladder vri vpre vref vrst vss vss         addleak_ladder
xdiode  node vss                           addleak_sense_diode
xrin    node vref vss sky130_fd_pr__res_high_po W=1 L=31 mult=1
cwire_node node vss 20f

* Comparator idle, CLK held low
xcomp   vbuf vref clk comp vdd vss         addleak_comparator
vclk    clk_source 0     0
rclk    clk_source clk   1k
cwire_vbuf vbuf vss 20f

* ------------------------------------------------------------------------------
* Ramp and settling
* ------------------------------------------------------------------------------
.save i(vmeter) i(vmeter_bias)

.control
tran 10n 41u
let current_final = -1
let supply_final = -1
let last_exit = -1
meas tran current_final avg i(vmeter) from=39u to=41u
meas tran supply_final avg i(vmeter_bias) from=39u to=41u
let error = abs(i(vmeter)/current_final - 1)
meas tran last_exit when error=0.01 cross=last
if current_final > 0.1u
  if last_exit > 0
    let settle = (last_exit - 1u)*1e6
    if settle < 0
      let settle = 0
    end
    let current_ua = current_final*1e6
    echo "settle_us = $&settle"
    echo "ibias_ua = $&current_ua"
  else
    echo "error: settle_us not measured"
  end
else
  echo "error: no bias current"
end
if supply_final > 0
  let supply_ua = supply_final*1e6
  echo "bias_supply_ua = $&supply_ua"
end
.endc

.end
