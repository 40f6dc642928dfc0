Addleak buffer supply rejection
* ==============================================================================
* psrr.sp   Buffer supply rejection from VDD to OUT
* ==============================================================================

.option num_threads=1

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------
vsupply vdd_source 0     {vdd} ac 1
rsupply vdd_source vdd   2
vvss    vss        0     0
vref_in vri_source 0     {vri}
rvri    vri_source vri   100

* ------------------------------------------------------------------------------
* Buffer with its bias, in unity gain
* ------------------------------------------------------------------------------
xbias   ibias vdd vss                      addleak_bias
cwire_ibias ibias vss 10f
vmeter_buffer vdd vdd_buffer 0
xbuffer node vbuf vbuf ibias vdd_buffer vss addleak_buffer

* ------------------------------------------------------------------------------
* Input node and load
* ------------------------------------------------------------------------------
xladder vri vpre vref vrst vss vss         addleak_ladder
xdiode  node vss                           addleak_sense_diode
xrin    node vref vss sky130_fd_pr__res_high_po W=1 L=31 mult=1
cwire_node node vss 20f

* Comparator with one clock pulse for its kickback. CLK is low at the
* operating point, so the AC analysis sees the idle comparator.
xcomp   vbuf vref clk comp vdd vss         addleak_comparator
vclk    clk_source 0     pulse(0 {vdd} 1u 5n 5n 1u 4u)
rclk    clk_source clk   1k
cwire_vbuf vbuf vss 20f

* ------------------------------------------------------------------------------
* Rejection
* ------------------------------------------------------------------------------
.save v(vbuf) v(vdd) v(node) i(vmeter_buffer)

.control
op
let offset = (v(vbuf) - v(node))*1e3
let supply = i(vmeter_buffer)*1e6
echo "offset_mv = $&offset"
echo "buffer_ua = $&supply"

ac dec 20 1 1e7
let rejection = db(v(vdd)/v(vbuf))
let rejection_dc = -1000
let rejection_100k = -1000
meas ac rejection_dc find rejection at=1
meas ac rejection_100k find rejection at=100k
if rejection_dc > -1000
  echo "dc_db = $&rejection_dc"
else
  echo "error: dc_db not measured"
end
if rejection_100k > -1000
  echo "at_100k_db = $&rejection_100k"
else
  echo "error: at_100k_db not measured"
end

* rejection curve for scripts/plots.py
set wr_singlescale
set wr_vecnames
wrdata psrr_curve.txt rejection

tran 1n 3u
let level_before = -1
let kick_peak = -1
let kick_end = -1
meas tran level_before avg v(vbuf) from=0.8u to=0.99u
let deviation = abs(v(vbuf) - level_before)*1e3
meas tran kick_peak max deviation from=1u to=1.2u
meas tran kick_end when deviation=0.1 cross=last from=1u to=1.99u
if kick_end > 1u and kick_peak > 0
  let kick_settle = (kick_end - 1u)*1e6
  echo "kick_mv = $&kick_peak"
  echo "kick_settle_us = $&kick_settle"
else
  echo "error: kick_settle_us not measured"
end
.endc

.end
