Addleak comparator alone, offset and decision time
* ==============================================================================
* comparator_alone.sp   Systematic offset and decision time of the comparator
* ==============================================================================
.option num_threads=1

* ------------------------------------------------------------------------------
* Stimulus settings
* ------------------------------------------------------------------------------
.param vsup    = {vdd}
.param vcm     = 0.55
.param vdiff   = 0
.param start   = 0
.param tdel    = 20n
.param tedge   = 1n
.param tperiod = 2u

* ------------------------------------------------------------------------------
* Supply, inputs through the source impedance, clock and load
* ------------------------------------------------------------------------------
vsupply  vdd  0  {vsup}
vground  vss  0  0

vinp     inp_src  0  {vcm + vdiff/2}
vinn     inn_src  0  {vcm - vdiff/2}
rinp     inp_src  inp  5k
rinn     inn_src  inn  5k
cinp     inp  0  200f
cinn     inn  0  200f

vclk     clk_src  0  PULSE(0 {vsup} {tdel} {tedge} {tedge} {tperiod/2-tedge} {tperiod})
rclk     clk_src  clk  200

xdut     inp inn clk comp vdd vss addleak_comparator
cload    comp  0  10f

* latch state before the first CLK rise: COMP low for start = 0, high for 1
.ic v(comp)={start*vsup} v(xdut.compb)={(1-start)*vsup}

.control
set num_threads=1
save v(comp) v(clk) v(vdd)

* ==============================================================================
* Offset search
* ==============================================================================
* Each trial is the first CLK rise from the precharged operating point, with
* the step held to 50 ps so that numerical error does not decide the latch.
* The kick filters settle in tens of ns, far inside the 2 us period, so one
* edge stands for the running comparator. COMP high means INP lies below INN
* plus the offset. The difference is bisected over +-20 mV in 16 trials.
set low = -20m
set high = 20m
foreach trial 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alterparam vdiff = $middle
  reset
  tran 0.1n 120n 0 50p
  let final = v(comp)[length(v(comp)) - 1]
  let half = v(vdd)[0] / 2
  if final > half
    set low = $middle
  else
    set high = $middle
  end
  destroy all
end

let centre = ($low + $high) / 2
set centre = "$&centre"
set found = 1
if abs(centre) > 19.9m
  set found = 0
  echo error: the offset lies outside the +-20 mV search
else
  let offset_uv = 1e6 * centre
  echo offset_uv = $&offset_uv
end

* ==============================================================================
* Decision time 1 mV either side of the offset
* ==============================================================================
* The latch starts in the state opposite to the expected decision, so COMP
* must cross mid-supply. A wrong or missing decision leaves decision_ns unset.
set valid = $found
let slowest = 0
foreach side 1 -1
  let level = $centre + $side * 1m
  set level = "$&level"
  alterparam vdiff = $level
  if $side > 0
    alterparam start = 1
  else
    alterparam start = 0
  end
  reset
  tran 0.1n 120n 0 50p
  let half = v(vdd)[0] / 2
  set half = "$&half"
  let t_clock = -1
  let t_comp = -1
  meas tran t_clock when v(clk)=$half rise=1
  if $side > 0
    meas tran t_comp when v(comp)=$half fall=1
  else
    meas tran t_comp when v(comp)=$half rise=1
  end
  let final = v(comp)[length(v(comp)) - 1]
  set settled = 0
  if $side > 0 & final < $half
    set settled = 1
  end
  if $side < 0 & final > $half
    set settled = 1
  end
  if t_clock > 0 & t_comp > t_clock & $settled = 1
    let delay = 1e9 * (t_comp - t_clock)
    if delay > slowest
      let slowest = delay
    end
  else
    set valid = 0
    echo error: no correct decision at $side mV from the offset
  end
  destroy all
end

if $valid = 1
  echo decision_ns = $&slowest
end
.endc
.end
