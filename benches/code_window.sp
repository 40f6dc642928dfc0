Addleak decimator code over one whole window
* ==============================================================================
* code_window.sp   CODE of the first range H window from reset
* ==============================================================================
.option num_threads=1
.include $ROOT/benches/loop_fixture.spice
.model addleak_logic_model d_cosim(simulation="$ROOT/build/logic/addleak_logic.so")

* the first window opens within a few cycles of release and ends 2048 cycles
* later, about 4.1 ms
.tran 20n 4.4m
.save v(valid) v(vdd_src) i(vrep) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11)

.control
run
meas tran vsrc avg v(vdd_src) from=6u to=4.4m
let half = vsrc / 2
let t_valid = -1
meas tran t_valid when v(valid)=$&half rise=1
if t_valid < 0
  echo "code_window: VALID never rose"
  quit 1
end
let t_read = t_valid + 0.5u
meas tran leak avg i(vrep) from=6u to=$&t_valid
let leakage_na = -leak * 1e9
meas tran b0 find v(c0) at=$&t_read
meas tran b1 find v(c1) at=$&t_read
meas tran b2 find v(c2) at=$&t_read
meas tran b3 find v(c3) at=$&t_read
meas tran b4 find v(c4) at=$&t_read
meas tran b5 find v(c5) at=$&t_read
meas tran b6 find v(c6) at=$&t_read
meas tran b7 find v(c7) at=$&t_read
meas tran b8 find v(c8) at=$&t_read
meas tran b9 find v(c9) at=$&t_read
meas tran b10 find v(c10) at=$&t_read
meas tran b11 find v(c11) at=$&t_read
let code = 0
let code = code + 1 * (b0 gt half)
let code = code + 2 * (b1 gt half)
let code = code + 4 * (b2 gt half)
let code = code + 8 * (b3 gt half)
let code = code + 16 * (b4 gt half)
let code = code + 32 * (b5 gt half)
let code = code + 64 * (b6 gt half)
let code = code + 128 * (b7 gt half)
let code = code + 256 * (b8 gt half)
let code = code + 512 * (b9 gt half)
let code = code + 1024 * (b10 gt half)
let code = code + 2048 * (b11 gt half)
let valid_us = t_valid * 1e6
echo "valid_us = $&valid_us"
echo "code = $&code"
echo "leakage_na = $&leakage_na"
.endc
.end
