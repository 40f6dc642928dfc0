Addleak integration node capacitance and leakage
* ==============================================================================
* node.sp   Everything on the node, held at V_REF
* ==============================================================================
.option num_threads=1

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vsup    vdd_src 0 {vdd}
rsup    vdd_src vdd 1
vref_in vri_src 0 {vri}
rri     vri_src vri 100
xladder vri vtap vref vrst 0 0 addleak_ladder
cwire_vtap vtap 0 30f
cwire_vref vref 0 30f

* ------------------------------------------------------------------------------
* Node with its blocks as they sit between shares
* ------------------------------------------------------------------------------
* the node is held at V_REF through 1 kOhm and a 0 V meter, as in the diode
* bench; the reset switch is off, and the DAC's share switches are open with
* its top plates held at V_RST
vk      k_src 0 dc {vri*11/30} ac 1
rk      k_src k_meter 1k
vmet    k_meter node 0

xdiode  node 0 addleak_sense_diode
xreset  node vref vdd vdd 0 addleak_reset_switch
xdac    node vtap vrst vri 0 0 0 vri vdd 0 addleak_dac
cwire_node node 0 20f

xbias   ibias vdd 0 addleak_bias
xbuffer node vbuf vbuf ibias vdd 0 addleak_buffer
cwire_vbuf vbuf 0 20f

.control
op
let leakage_na = i(vmet) * 1e9
print leakage_na

ac lin 1 10k 10k
let capacitance_pf = imag(i(vmet)) / (2 * pi * 10e3) * 1e12
print capacitance_pf
.endc
.end
