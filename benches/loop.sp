Addleak whole-sensor loop
* ==============================================================================
* loop.sp   Whole sensor for 200 cycles after reset
* ==============================================================================
.option num_threads=1
.include $ROOT/benches/loop_fixture.spice
.model addleak_logic_model d_cosim(simulation="$ROOT/build/logic/addleak_logic.so")

* cycle 0 starts at the first CLK rise after release, 6 us; the run ends at cycle 200
.tran 20n 406.5u
.save v(dout) v(vdd_src) v(vri) v(xdut.xanalog.node) v(xdut.xanalog.vref) i(vrep) i(vsup) i(vref_in)
+ v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(n8) v(n9) v(n10) v(n11)

.control
run
meas tran leak avg i(vrep) from=6u to=406u
meas tran isup avg i(vsup) from=6u to=406u
meas tran iref avg i(vref_in) from=6u to=406u
meas tran vsrc avg v(vdd_src) from=6u to=406u
meas tran vpin avg v(vri) from=6u to=406u
let leakage_na = -leak * 1e9

* the IP's draw from VDD and from VRI at its pin; the reference's own
* source resistance is left out
let power_uw = (-isup * vsrc - iref * vpin) * 1e6
let vri_ua = -iref * 1e6
echo "leakage_na = $&leakage_na"
echo "power_uw = $&power_uw"
echo "vri_ua = $&vri_ua"
* V_REF through every cycle against its level at the end of the last low
* phase, and the reset switch's drain junction on NODE against its n-well,
* which sits on V_REF with the sources
meas tran vref_top max v(xdut.xanalog.vref) from=6u to=406u
meas tran vref_low min v(xdut.xanalog.vref) from=6u to=406u
meas tran vref_end find v(xdut.xanalog.vref) at=405.9u
let vref_departure_mv = max(vref_top - vref_end, vref_end - vref_low) * 1e3
echo "vref_departure_mv = $&vref_departure_mv"
let junction = v(xdut.xanalog.node) - v(xdut.xanalog.vref)
meas tran junction_top max junction from=6u to=406u
let reset_junction_mv = junction_top * 1e3
echo "reset_junction_mv = $&reset_junction_mv"

echo "leakage_na = $&leakage_na" > loop_figures.txt
echo "vdd = $&vsrc" >> loop_figures.txt

* per-cycle samples for scripts/loop_count.py
set wr_singlescale
set wr_vecnames
linearize v(dout) v(xdut.xanalog.node) v(xdut.xanalog.vref) v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(n8) v(n9) v(n10) v(n11)
wrdata loop_wave.txt v(dout) v(xdut.xanalog.node) v(xdut.xanalog.vref) v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(n8) v(n9) v(n10) v(n11)
.endc
.end
