Addleak DAC group capacitance at the node
* ==============================================================================
* dac_groups.sp   Capacitance of each DAC group at NODE
* ==============================================================================
.option num_threads=1
.param sh_l_on=0 sh_h_on=0

* supplies and held levels, with the drivers at the VRI level as in the sensor
vsup    vdd 0 {vdd}
vdrv    vdrv 0 1.50
vpre    vpre 0 1.45
vreset  vrst 0 0.55

* precharge and reset open, share switches set per run
vchg    chg_b 0 {vdd}
vrst    rst_dac_b 0 {vdd}
vshl    sh_l 0 {sh_l_on * vdd}
vshh    sh_h 0 {sh_h_on * vdd}

* node held at the reset level through a 0 V meter
vnode   node_src 0 dc 0.55 ac 1
vmeter  node_src node 0
xdut    node vpre vrst chg_b sh_l sh_h rst_dac_b vdrv vdd 0 addleak_dac

.control
let f_meas = 100e3

* both groups off
ac lin 1 $&f_meas $&f_meas
let c_open = imag(i(vmeter)) / (2 * pi * f_meas) * 1e15
set c_open = "$&c_open"

* range L group on
alterparam sh_l_on=1
reset
ac lin 1 $&f_meas $&f_meas
let c_l = imag(i(vmeter)) / (2 * pi * f_meas) * 1e15
set c_l = "$&c_l"

* range H group on
alterparam sh_l_on=0
alterparam sh_h_on=1
reset
ac lin 1 $&f_meas $&f_meas
let c_h = imag(i(vmeter)) / (2 * pi * f_meas) * 1e15

let c_node_ff = $c_open
let c_group_l_ff = $c_l - $c_open
let c_group_h_ff = c_h - $c_open
let l_extra_ff = c_group_l_ff - c_group_h_ff / 15
echo "c_node_ff = $&c_node_ff"
echo "c_group_l_ff = $&c_group_l_ff"
echo "c_group_h_ff = $&c_group_h_ff"
echo "l_extra_ff = $&l_extra_ff"
.endc
.end
