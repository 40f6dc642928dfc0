Addleak logic through d_cosim, range H, digital sources only
* ==============================================================================
* cosim.sp   Logic pins against a known COMP sequence
* ==============================================================================

.option num_threads=1
.model addleak_logic_model d_cosim(simulation="$ROOT/build/logic/addleak_logic.so")
.include $ROOT/spice/addleak_logic.spice

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
vsupply supply 0 {vdd}
rsupply supply vdd 1
cdecap  vdd    0   10p

* ------------------------------------------------------------------------------
* Clocks and reset
* ------------------------------------------------------------------------------
* CLK rises at 1 us + m * 2 us (edge m), and CLK_S follows by 175 ns.
* RST_N rises at 4 us, so edge 2 is the first after reset and sees the
* sampler's reset value. Edge m + 1 counts the decision of cycle m.
vclk   clk_src   0 pulse(0 {vdd} 1u     5n 5n 995n 2u)
vclk_s clk_s_src 0 pulse(0 {vdd} 1.175u 5n 5n 795n 2u)
vrst_n rst_n_src 0 pwl(0 0 4u 0 4.005u {vdd})
vrange range_src 0 pwl(0 {vdd} 1m {vdd})

* ------------------------------------------------------------------------------
* COMP sequence
* ------------------------------------------------------------------------------
* High for the eight cycles after reset (2 to 9), low in cycle 10, then
* 1 0 1 1 0 1 0 from cycle 11 on, each value set 50 ns after CLK rises.
* The first window opens on cycle 11 and holds cycles 11 to 2058, which is
* 292 whole patterns and 1 0 1 1, so CODE must read 4 * 292 + 3 = 1171.
vcomp comp_src 0 pwl(
+        0u {vdd}
+    21.05u {vdd}
+   21.055u 0
+     22.5u 0
+    23.05u 0
+   23.055u {vdd}
+    25.05u {vdd}
+   25.055u 0
+    27.05u 0
+   27.055u {vdd}
+    31.05u {vdd}
+   31.055u 0
+    33.05u 0
+   33.055u {vdd}
+    35.05u {vdd}
+   35.055u 0
+     36.5u 0
+ ) r=22.5u

* ------------------------------------------------------------------------------
* Source impedance and input wires
* ------------------------------------------------------------------------------
rclk   clk_src   clk   1k
rclk_s clk_s_src clk_s 1k
rrst_n rst_n_src rst_n 1k
rrange range_src range 1k
rcomp  comp_src  comp  1k
cwire_clk   clk   0 20f
cwire_clk_s clk_s 0 20f
cwire_rst_n rst_n 0 20f
cwire_range range 0 10f
cwire_comp  comp  0 10f

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------
xlogic clk_s rst_n comp clk range recharge range_q valid
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11
+ vdd 0 addleak_logic_io

* Phase generator input and wire on RECHARGE and RANGE_Q, pad wire on the
* outputs.
cwire_recharge recharge 0 20f
cwire_range_q  range_q  0 20f
cwire_valid    valid    0 50f
cwire_code0   code0   0 50f
cwire_code1   code1   0 50f
cwire_code2   code2   0 50f
cwire_code3   code3   0 50f
cwire_code4   code4   0 50f
cwire_code5   code5   0 50f
cwire_code6   code6   0 50f
cwire_code7   code7   0 50f
cwire_code8   code8   0 50f
cwire_code9   code9   0 50f
cwire_code10  code10  0 50f
cwire_code11  code11  0 50f

.save code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11
.save count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11
.save valid vdd

* ------------------------------------------------------------------------------
* Checks
* ------------------------------------------------------------------------------
* Each check reads the pins 1.5 us after edge m, which is index 5 + 4 m of
* the 0.5 us grid. The expected values follow from the COMP sequence above.
.control
tran 0.5u 4143u
linearize code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 valid vdd

compose check_index values 17 49 53 57 805 2053 4101 6149 8005 8237 8241 8245 8261 8285
compose check_code  values 0 0 0 0 0 0 0 0 0 0 1171 1171 1171 1171
compose check_valid values 0 0 0 0 0 0 0 0 0 0 1 1 1 1
compose check_count values 0 0 1 1 108 287 579 872 1137 1170 0 0 2 6

let mismatches = 0
let last       = length(check_index) - 1
let checked    = 0

if length(valid) le check_index[last]
  echo "cosim: the transient ended before the last check"
else
  let j = 0
  while j le last
    let index = check_index[j]
    let half  = v(vdd)[$&index] / 2
    let code  = 0
    let code  = code  +    1 * (v(code0)[$&index] gt half)
    let code  = code  +    2 * (v(code1)[$&index] gt half)
    let code  = code  +    4 * (v(code2)[$&index] gt half)
    let code  = code  +    8 * (v(code3)[$&index] gt half)
    let code  = code  +   16 * (v(code4)[$&index] gt half)
    let code  = code  +   32 * (v(code5)[$&index] gt half)
    let code  = code  +   64 * (v(code6)[$&index] gt half)
    let code  = code  +  128 * (v(code7)[$&index] gt half)
    let code  = code  +  256 * (v(code8)[$&index] gt half)
    let code  = code  +  512 * (v(code9)[$&index] gt half)
    let code  = code  + 1024 * (v(code10)[$&index] gt half)
    let code  = code  + 2048 * (v(code11)[$&index] gt half)
    let count = 0
    let count = count +    1 * (v(count0)[$&index] gt half)
    let count = count +    2 * (v(count1)[$&index] gt half)
    let count = count +    4 * (v(count2)[$&index] gt half)
    let count = count +    8 * (v(count3)[$&index] gt half)
    let count = count +   16 * (v(count4)[$&index] gt half)
    let count = count +   32 * (v(count5)[$&index] gt half)
    let count = count +   64 * (v(count6)[$&index] gt half)
    let count = count +  128 * (v(count7)[$&index] gt half)
    let count = count +  256 * (v(count8)[$&index] gt half)
    let count = count +  512 * (v(count9)[$&index] gt half)
    let count = count + 1024 * (v(count10)[$&index] gt half)
    let count = count + 2048 * (v(count11)[$&index] gt half)
    let flag  = v(valid)[$&index] gt half
    let mismatches = mismatches + (code ne check_code[j]) + (flag ne check_valid[j])
    let mismatches = mismatches + (count ne check_count[j])
    let checked = checked + 1
    let j = j + 1
  end
  if checked eq length(check_index)
    echo "mismatches = $&mismatches"
    echo "code = $&code"
  else
    echo "cosim: only $&checked checks ran"
  end
end
.endc

.end
