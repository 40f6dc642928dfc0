Addleak buffer loop gain and phase margin
* ==============================================================================
* stability.sp   Buffer loop gain with its real load
* ==============================================================================

.option num_threads=1

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------
vsupply vdd_source 0     {vdd}
rsupply vdd_source vdd   2
vvss    vss        0     0
vref_in vri_source 0     {vri}
rvri    vri_source vri   100

* ------------------------------------------------------------------------------
* Buffer with its bias
* ------------------------------------------------------------------------------
xbias   ibias vdd vss                      addleak_bias
cwire_ibias ibias vss 10f
xbuffer node inn vbuf ibias vdd vss        addleak_buffer

* ------------------------------------------------------------------------------
* Loop break
* ------------------------------------------------------------------------------
* The inductor closes the loop at DC only, and the capacitor injects the test
* signal into INN above a few millihertz.
lbreak  vbuf inn    1e9
cinject inn  stimulus 1
vstimulus stimulus 0 0 ac 1

* ------------------------------------------------------------------------------
* Input node and load
* ------------------------------------------------------------------------------
xladder vri vpre vref vrst vss vss         addleak_ladder
xdiode  node vss                           addleak_sense_diode
xrin    node vref vss sky130_fd_pr__res_high_po W=1 L=31 mult=1
cwire_node node vss 20f

* Comparator idle, CLK held low
xcomp   vbuf vref clk comp vdd vss         addleak_comparator
vclk    clk_source 0     0
rclk    clk_source clk   1k
cwire_vbuf vbuf vss 20f

* ------------------------------------------------------------------------------
* Loop gain
* ------------------------------------------------------------------------------
.save v(vbuf) v(inn)

.control
ac dec 40 1 1e9
let loop = -v(vbuf)/v(inn)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let unity_hz = -1
let gain_dc = -1000
meas ac unity_hz when loop_db=0 fall=1
meas ac gain_dc find loop_db at=1
if unity_hz > 0
  meas ac phase_unity find loop_phase at=unity_hz
  let margin = 180 + phase_unity
  let gbw = unity_hz/1e6
  echo "phase_margin_deg = $&margin"
  echo "gbw_mhz = $&gbw"
else
  echo "error: no unity-gain crossing"
end
if gain_dc > -1000
  echo "dc_gain_db = $&gain_dc"
end
.endc

.end
