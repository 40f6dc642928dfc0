Addleak loop at both supply ends
* ==============================================================================
* supply.sp   Whole sensor at 1.62 V and 1.98 V
* ==============================================================================
.option num_threads=1
.include $ROOT/benches/loop_fixture.spice
.model addleak_logic_model d_cosim(simulation="$ROOT/build/logic/addleak_logic.so")

* cycle 0 starts at the first CLK rise after release, 6 us; the run ends at
* cycle 50, because the node-corrected density needs no whole window
.tran 20n 106.5u
.save v(dout) v(vdd_src) v(vri) v(xdut.xanalog.node) v(xdut.xanalog.vref) i(vrep) i(vsup) i(vref_in)
+ v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(n8) v(n9) v(n10) v(n11)

.control
set wr_singlescale
set wr_vecnames

* 1.62 V
alterparam vdd=1.62
reset
run
meas tran leak avg i(vrep) from=6u to=106u
meas tran vsrc avg v(vdd_src) from=6u to=106u
let leakage_na = -leak * 1e9
echo "leakage_na = $&leakage_na" > supply_low_figures.txt
echo "vdd = $&vsrc" >> supply_low_figures.txt
linearize v(dout) v(xdut.xanalog.node) v(xdut.xanalog.vref) v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(n8) v(n9) v(n10) v(n11)
wrdata supply_low_wave.txt v(dout) v(xdut.xanalog.node) v(xdut.xanalog.vref) v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(n8) v(n9) v(n10) v(n11)
destroy all

* 1.98 V
alterparam vdd=1.98
reset
run
meas tran leak avg i(vrep) from=6u to=106u
meas tran vsrc avg v(vdd_src) from=6u to=106u
let leakage_na = -leak * 1e9
echo "leakage_na = $&leakage_na" > supply_high_figures.txt
echo "vdd = $&vsrc" >> supply_high_figures.txt
linearize v(dout) v(xdut.xanalog.node) v(xdut.xanalog.vref) v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(n8) v(n9) v(n10) v(n11)
wrdata supply_high_wave.txt v(dout) v(xdut.xanalog.node) v(xdut.xanalog.vref) v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(n8) v(n9) v(n10) v(n11)
.endc
.end
