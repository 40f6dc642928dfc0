Addleak whole-sensor loop over a short window
* ==============================================================================
* loop_window.sp   Whole sensor for {cycles} cycles after reset
* ==============================================================================
* The model bench's mid-range rows compare node-corrected counts, which need
* no 200-cycle window. The caller sets .param cycles (the model bench from
* its row's conditions); cycle 0 starts at the first CLK rise after release,
* 6 us, as in loop.sp, and the run ends with cycle {cycles}.
.option num_threads=1
.include $ROOT/benches/loop_fixture.spice
.model addleak_logic_model d_cosim(simulation="$ROOT/build/logic/addleak_logic.so")
.csparam window_cycles = {cycles}

.save v(dout) v(vdd_src) v(xdut.xanalog.node) v(xdut.xanalog.vref) i(vrep)

.control
let t_end = 6.5u + 2u * window_cycles
let t_last = 6u + 2u * window_cycles
tran 20n $&t_end
meas tran leak avg i(vrep) from=6u to=$&t_last
meas tran vsrc avg v(vdd_src) from=6u to=$&t_last
let leakage_na = -leak * 1e9
echo "leakage_na = $&leakage_na"
echo "leakage_na = $&leakage_na" > loop_figures.txt
echo "vdd = $&vsrc" >> loop_figures.txt

set wr_singlescale
set wr_vecnames
linearize v(dout) v(xdut.xanalog.node) v(xdut.xanalog.vref)
wrdata loop_wave.txt v(dout) v(xdut.xanalog.node) v(xdut.xanalog.vref)
.endc
.end
