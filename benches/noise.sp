Addleak resolution estimate from .noise
* ==============================================================================
* noise.sp   Shot and kTC terms of a 1 ms window
* ==============================================================================
* ngspice has no periodic noise analysis and its devices are silent in
* transient, so the resolution below is an estimate from .noise. Shot noise is
* the diode's current noise at V_REF, and kTC is read on the DAC top plates.
*
* Each packet is sampled twice. When the precharge gate opens at the end of the
* timed charge, the group is tied to the bank, and through R_BANK to the ladder
* tap. By equipartition that whole network leaves kT/C of the group alone on
* the top plate, and the noise of the bank and R_BANK is part of this total,
* not added to it. The share switch leaves kT/C again as it opens. The two
* samples are independent, and each moves Q_NOM / 0.64 V times its rms voltage
* into the node.
.option num_threads=1
.include $ROOT/benches/q_nom.spice

* The sparse solver is forced because KLU has no noise analysis in ngspice 45.
.option sparse

* supplies and references
vsup        vdd_src 0 {vdd}
rsup        vdd_src vdd 1
vref_in     vri_src 0 {vri}
rri         vri_src vri 100
xladder     vri vtap vref vrst 0 0 addleak_ladder
cwire_vtap  vtap 0 30f
cwire_vref  vref 0 30f
vlow        low 0 0
vhigh       high 0 {vdd}

* shot term: diode current at V_REF through a sense source, read as a voltage
vbias       bias 0 {vri*11/30} ac 1
vsense      bias k 0
xdiode      k 0 addleak_sense_diode
hshot       shot 0 vsense 1
btemp       temper_now 0 v=temper

* precharge: bank and both groups in the timed charge, resets and shares off.
* The operating point is the charge settled at the tap (1.45 V) rather than the
* 1.2 V at which the gate opens. The top-plate junctions are smaller there, so
* the rms reads about 2% high in range L.
xbank       vtap vpre vrst low high vri vdd 0 addleak_bank
xcharge     charge_node vpre vrst low low low high vri vdd 0 addleak_dac
vcharge     charge_node 0 {vri*11/30}

* share: both groups on the node, precharge gates off. The node is held at
* V_REF by a source, and its own 2.7 pF would move the share term by about 2%
* in range H.
xshare      node vtap vrst high high high high vri vdd 0 addleak_dac
vnode       node 0 {vri*11/30}

.control
let q_l    = q_nom_l
let q_h    = q_nom_h
let swing  = 0.64
let f_clk  = 500e3
let window = 1e-3

* ------------------------------------------------------------------------------
* Leakage at the corner temperature
* ------------------------------------------------------------------------------
set before = "$curplot"
op
strcmp same "$curplot" "$before"
if $same = 0
  echo "error: no operating point at the corner temperature"
else
  let leak = i(vsense)
  let corner_temp = v(temper_now)
  set corner_temp = "$&corner_temp"
  if leak > 0
    set leak = "$&leak"
  else
    echo "error: no diode leakage at V_REF"
  end
end

* ------------------------------------------------------------------------------
* Shot density, white below the diode's corner, from the spectrum plot
* ------------------------------------------------------------------------------
set before = "$curplot"
noise v(shot) vbias dec 5 10 100
strcmp same "$curplot" "$before"
if $same = 0
  echo "error: no noise analysis of the diode current"
else
  setplot previous
  let shot = onoise_spectrum[0]
  if shot > 0
    set shot_density = "$&shot"
  else
    echo "error: no shot density in the diode current"
  end
end

* ------------------------------------------------------------------------------
* Top-plate kTC of each group, at the precharge opening and at the share
* ------------------------------------------------------------------------------
* res_high_po is noisy in this kit and res_xhigh_po is not, so R_BANK is
* checked for its own share of the total.
foreach group l h
  set before = "$curplot"
  noise v(xcharge.top_$group) vbias dec 10 1 1e12 1
  strcmp same "$curplot" "$before"
  if $same = 0
    echo "error: no noise analysis of the precharge, group $group"
  else
    let total = onoise_total
    let bank = onoise_total_r.xbank.xrbank.rbody
    if total > 0
      set precharge_$group = "$&total"
    else
      echo "error: no precharge noise on the top plate, group $group"
    end
    if bank > 0
      set bank_$group = "$&bank"
    else
      echo "error: R_BANK gives no noise on the top plate, group $group"
    end
  end

  set before = "$curplot"
  noise v(xshare.top_$group) vbias dec 10 1 1e12
  strcmp same "$curplot" "$before"
  if $same = 0
    echo "error: no noise analysis of the share, group $group"
  else
    let total = onoise_total
    if total > 0
      set share_$group = "$&total"
    else
      echo "error: no share noise on the top plate, group $group"
    end
  end
end

* ------------------------------------------------------------------------------
* Leakage slope over 1 K
* ------------------------------------------------------------------------------
if $?corner_temp
  let warmer = $corner_temp + 1
  set warmer = "$&warmer"
  option temp = $warmer
  set before = "$curplot"
  op
  strcmp same "$curplot" "$before"
  if $same = 0
    echo "error: no operating point 1 K above the corner"
  else
    if abs(v(temper_now) - $warmer) > 1e-6
      echo "error: the second operating point is not 1 K above the corner"
    else
      if $?leak
        let slope = i(vsense) - $leak
        if slope > 0
          set slope = "$&slope"
        else
          echo "error: the leakage does not rise with temperature"
        end
      end
    end
  end
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
if $?leak
  let leakage_na = $leak * 1e9
  echo "leakage_na = $&leakage_na"
else
  echo "error: leakage_na not measured"
end

if $?shot_density
  let sigma_shot = $shot_density / sqrt(2 * window)
  let shot_fa = sigma_shot * 1e15
  echo "shot_fa = $&shot_fa"
else
  echo "error: shot_fa not measured"
end

* range L while its pulse density stays below 1, range H above
if $?leak
  let q_nom = q_l
  if $leak / (q_nom * f_clk) < 0.95
    if $?precharge_l & $?share_l & $?bank_l
      set v_precharge = $precharge_l
      set v_share = $share_l
    end
  else
    let q_nom = q_h
    if $?precharge_h & $?share_h & $?bank_h
      set v_precharge = $precharge_h
      set v_share = $share_h
    end
  end
end

* A top-plate total far from kT/C of the packet's capacitance means a device
* with negative noise or a silent switch, so no kTC figure is given then.
if $?v_share & $?corner_temp
  let c_packet = q_nom / swing
  let kt = boltz * ($corner_temp + 273.15)
  let ratio_precharge = $v_precharge^2 * c_packet / kt
  let ratio_share = $v_share^2 * c_packet / kt
  let ratio_min = min(ratio_precharge, ratio_share)
  let ratio_max = max(ratio_precharge, ratio_share)
  if ratio_min > 0.5 & ratio_max < 2
    let pulses = $leak * window / q_nom
    let q_precharge = c_packet * $v_precharge
    let q_share = c_packet * $v_share
    let sigma_ktc = sqrt(pulses * (q_precharge^2 + q_share^2)) / window
    let precharge_uv = $v_precharge * 1e6
    let share_uv = $v_share * 1e6
    let ktc_fa = sigma_ktc * 1e15
    echo "precharge_uv = $&precharge_uv"
    echo "share_uv = $&share_uv"
    echo "ktc_fa = $&ktc_fa"
    set ktc_done
  else
    echo "error: top-plate noise is not kT/C of the packet"
  end
end
if $?ktc_done = 0
  echo "error: ktc_fa not measured"
end

if $?slope & $?ktc_done & $?shot_density
  let sigma_i = sqrt(sigma_shot^2 + sigma_ktc^2)
  let resolution = 1e3 * sigma_i / $slope
  echo "resolution_mk = $&resolution"
else
  echo "error: resolution_mk not measured"
end
.endc
.end
