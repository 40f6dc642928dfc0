Addleak comparator testbench
* ==============================================================================
* comparator.sp   Node-referred threshold, kickback and decision time
* ==============================================================================
.option num_threads=1

* ------------------------------------------------------------------------------
* Stimulus settings
* ------------------------------------------------------------------------------
.param vsup    = {vdd}
.param vcent   = {vri*11/30}
.param vin     = 0
.param tdel    = 20n
.param tperiod = 2u
.param tedge   = 5n
* 3 searches the threshold at 1.62, 1.80 and 1.98 V and then times the
* decision and the supply current; 1 searches the corner's own supply alone,
* which is all the model bench takes from this deck.
.param searches = 3
.csparam searches = {searches}

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vcmp     vdd_cmp_src  0  {vsup}
rcmp     vdd_cmp_src  vdd_cmp  1
vana     vdd_ana_src  0  {vsup}
rana     vdd_ana_src  vdd_ana  1
vref_in  vri_src      0  {vri}
rref_in  vri_src      vri      10
vnominal nominal      0  {vdd}
rnominal nominal      0  1meg

xladder  vri vpre vref vrst 0 0 addleak_ladder
cwire_ref  vref  0  20f

* ------------------------------------------------------------------------------
* Node, buffer and comparator
* ------------------------------------------------------------------------------
vinput   source  0  {vcent+vin}
xrnode   source  node  0  sky130_fd_pr__res_high_po W=0.69 L=20
xdiode   node  0  addleak_sense_diode

xbias    ibias  vdd_ana  0  addleak_bias
xbuffer  node  vbuf  vbuf  ibias  vdd_ana  0  addleak_buffer
cwire_buf  vbuf  0  20f

xcmp     vbuf  vref  clk  comp  vdd_cmp  0  addleak_comparator

cwire_comp  comp  0  10f
xsampler    comp  sample  vdd_ana  0  addleak_logic_driver
cwire_sample  sample  0  10f

* ------------------------------------------------------------------------------
* Clock, 500 kHz with 5 ns edges through the driver's resistance
* ------------------------------------------------------------------------------
vclk     clk_src  0  PULSE(0 {vsup} {tdel} {tedge} {tedge} {tperiod/2-tedge} {tperiod})
rclk     clk_src  clk  200
cwire_clk  clk  0  10f

* Start with COMP low, so that a decision for INP below INN shows as a rise
* through both NOR gates, the slower path of the latch.
.ic v(comp)=0 v(xcmp.compb)=1.5

.control
set num_threads=1
save v(comp) v(clk) v(node) v(vref) v(nominal) i(vcmp)

* ==============================================================================
* Threshold search
* ==============================================================================
* Each trial is one clock edge from the settled operating point, with the
* step held to 50 ps. Coarser steps let numerical error decide the latch, and
* a clocked ramp at 50 ps would take tens of minutes a supply. The previous
* cycle's kick leaves less than 10 uV on the reference tap after the 2 us
* period, so one edge stands for the running comparator. The buffer input is
* bisected over +-25 mV in 17 trials.
tran 1n 2n
let nominal = v(nominal)[0]
set nominal = "$&nominal"
destroy all

* The corner's own supply is one of the three, so its centre is kept from
* that search rather than searched again
set failed = 0
set found = 0
set stop = 120n
set tmax = 50p
if searches = 1
  set supplies = ( $nominal )
else
  set supplies = ( 1.62 1.80 1.98 )
end
foreach supply $supplies
  alterparam vsup = $supply
  let half = $supply / 2
  set half = "$&half"
  set low = -25m
  set high = 25m
  foreach trial 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    alterparam vin = $middle
    reset
    tran 0.1n $stop 0 $tmax
    let final = v(comp)[length(v(comp)) - 1]
    if final > $half
      set low = $middle
    else
      set high = $middle
    end
    destroy all
  end

  let centre = ($low + $high) / 2
  set centre = "$&centre"
  if abs(centre) > 24.9m
    set failed = 1
    echo error: threshold at $supply V lies outside the +-25 mV search
  end
  alterparam vin = $centre
  reset
  tran 0.1n 10n 0 1n
  let last = length(v(node)) - 1
  let threshold = 1000 * (v(node)[last] - v(vref)[last])
  set threshold = "$&threshold"
  destroy all

  if $supply = 1.62
    set threshold_162 = $threshold
  end
  if $supply = 1.80
    set threshold_180 = $threshold
  end
  if $supply = 1.98
    set threshold_198 = $threshold
  end
  if $supply = $nominal
    set centre_nominal = $centre
    set threshold_nominal = $threshold
    set found = 1
  end
end
if $found = 0
  set failed = 1
  echo error: the corner's supply $nominal V is none of 1.62, 1.80 and 1.98 V
end

if $failed = 0
  echo threshold_nominal_mv = $threshold_nominal
  if searches > 1
    echo threshold_162_mv = $threshold_162
    echo threshold_180_mv = $threshold_180
    echo threshold_198_mv = $threshold_198
    let shift = $threshold_198 - $threshold_162
    echo threshold_shift_mv = $&shift
  end
end

* The model bench asks for the threshold alone (searches = 1)
if searches > 1

* ==============================================================================
* Decision time at the corner's supply
* ==============================================================================
  alterparam vsup = $nominal
  let half = $nominal / 2
  set half = "$&half"
  foreach overdrive 10u 1m
    let level = $centre_nominal - $overdrive
    set level = "$&level"
    alterparam vin = $level
    reset
    tran 0.1n $stop 0 $tmax
    let t_clock = -1
    let t_comp = -1
    meas tran t_clock when v(clk)=$half rise=1
    meas tran t_comp when v(comp)=$half rise=1
    if t_clock > 0 & t_comp > t_clock
      let decision = 1e9 * (t_comp - t_clock)
      if $overdrive = 10u
        echo decision_10uv_ns = $&decision
      else
        echo decision_1mv_ns = $&decision
      end
    else
      echo error: COMP did not rise for $overdrive of overdrive
    end
    destroy all
  end

* ==============================================================================
* Average current at 1.80 V
* ==============================================================================
* Two cycles, the first one toggling the latch, as at a pulse density of 0.5.
  alterparam vsup = 1.80
  let level = $centre_nominal - 1m
  set level = "$&level"
  alterparam vin = $level
  reset
  tran 1n 4.02u 0 0.1n
  let current = 1
  meas tran current avg i(vcmp) from=20n to=4.02u
  if current < 0
    let supply_ua = -1e6 * current
    echo supply_ua = $&supply_ua
  else
    echo error: no average supply current
  end
end

.endc
.end
