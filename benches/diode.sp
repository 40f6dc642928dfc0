Addleak sense diode capacitance and leakage
* ==============================================================================
* diode.sp   Junction capacitance and leakage at V_REF
* ==============================================================================
.option num_threads=1
.param vref=0.55

* diode held at V_REF through a small sense resistor
vk   k_src 0 dc {vref} ac 1
vmet k_src k 0
xdut k 0 addleak_sense_diode

.control
op
let leakage_na = i(vmet) * 1e9
print leakage_na

ac lin 1 10k 10k
let capacitance_pf = imag(i(vmet)) / (2 * pi * 10e3) * 1e12
print capacitance_pf
.endc
.end
