Addleak sense diode capacitance and leakage
* ==============================================================================
* diode.sp   Junction capacitance and leakage at V_REF
* ==============================================================================
.option num_threads=1
.param vref=0.55

* diode held at V_REF through 1 kOhm of source resistance and a 0 V meter;
* the resistor's pole sits near 50 MHz and its drop is 20 uV at 125 C
vk   k_src 0 dc {vref} ac 1
rk   k_src k_meter 1k
vmet k_meter k 0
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
