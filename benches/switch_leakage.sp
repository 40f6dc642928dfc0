Addleak reset switch off-state leakage
* ==============================================================================
* switch_leakage.sp   Reset switch off, node 30 mV below V_REF
* ==============================================================================
.option num_threads=1
.param vref=0.55

vdd   vdd   0 dc {vdd}
vref  vref  0 dc {vref}
vgate rst_b 0 dc {vdd}

* node held 30 mV under V_REF through a 0 V meter
vnode node_src 0 dc {vref - 0.03}
vmet  node node_src 0
xdut  node vref rst_b vdd 0 addleak_reset_switch

.control
op
let leak_pa = i(vmet) * 1e12
print leak_pa
.endc
.end
