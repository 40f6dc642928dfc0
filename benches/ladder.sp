Addleak reference ladder taps
* ==============================================================================
* ladder.sp   Ladder taps at the corner and temperature
* ==============================================================================
.option num_threads=1

* ------------------------------------------------------------------------------
* Reference and ladder
* ------------------------------------------------------------------------------
vref_in  vri_src  0    {vri}
rri      vri_src  vri  100

xladder  vri vpre vref vrst rst 0  addleak_ladder

cwire_vpre  vpre  0  30f
cwire_vref  vref  0  30f

* RST held low, so the tie between V_REF and V_RST is off as in operation
vrst_in  rst_src  0    0
rrst_in  rst_src  rst  10k
cwire_vrst  vrst  0    30f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* A transient rather than .op alone, because a failed operating point would
* silently turn into a transient one. The taps settle in well under 1 us.
.tran 10n 2u
.save v(vri) v(vpre) v(vref) v(vrst)

.control
set num_threads=1
run

let vri_level = -1
let pre_level = -1
let ref_level = -1
let rst_level = -1
let pre_early = -1
let ref_early = -1
meas tran vri_level find v(vri) at=2u
meas tran pre_level find v(vpre) at=2u
meas tran ref_level find v(vref) at=2u
meas tran rst_level find v(vrst) at=2u
meas tran pre_early find v(vpre) at=1.5u
meas tran ref_early find v(vref) at=1.5u

if vri_level <= 0 | pre_level <= 0 | ref_level <= 0 | rst_level <= 0
  echo "error: the ladder taps were not measured"
end
if abs(pre_level - pre_early) > 10u | abs(ref_level - ref_early) > 10u
  echo "error: the ladder taps have not settled by 1.5 us"
end

echo "vri_v = $&vri_level"
echo "v_pre_v = $&pre_level"
echo "v_ref_v = $&ref_level"
echo "v_rst_v = $&rst_level"
.endc
.end
