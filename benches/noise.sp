Addleak resolution estimate from .noise
* ==============================================================================
* noise.sp   Shot and kTC terms of a 1 ms window
* ==============================================================================
* ngspice has no periodic noise analysis and its devices are silent in
* transient, so the resolution below is an estimate from .noise. Shot noise is
* read as the diode current noise, kTC as the integrated noise of a precharged
* DAC group, counted twice per pulse (precharge and share).
.option num_threads=1

* supplies and reference
vsup    vdd_src 0 {vdd}
rsup    vdd_src vdd 1
vpre    vpre 0 1.45 ac 1
vri     vri 0 {vri}

* shot term: diode current through a sense source, read as a voltage
vbias   bias 0 0.70 ac 1
vsense  bias k 0
xdiode  k 0 sense_diode
hshot   shot 0 vsense 1
btemp   temper_now 0 v=temper

* kTC term: both DAC groups on V_PRE through their precharge switches
vpre_b  pre_b 0 0
vsh     sh 0 0
xdac    node vpre pre_b sh sh vri vdd 0 dac
vnode   node 0 0.70

.control
* leakage and its slope over 1 K
op
let leak = i(vsense)
let warmer = v(temper_now) + 1
set corner_temp = "$&v(temper_now)"
set warmer = "$&warmer"
set leak = "$&leak"
option temp = $warmer
op
let slope = i(vsense) - $leak
set slope = "$&slope"
option temp = $corner_temp

* shot current noise density, white below the diode's corner, from the spectrum plot
noise v(shot) vbias dec 5 10 100
setplot previous
let shot = onoise_spectrum[0]
set shot_density = "$&shot"

* precharge kTC of each group, after noise the current plot holds the totals
noise v(xdac.top_l) vpre dec 10 1 1e12
let total = onoise_total
set ktc_l = "$&total"
noise v(xdac.top_h) vpre dec 10 1 1e12
let total = onoise_total
set ktc_h = "$&total"

* range L while its pulse density stays below 1, range H above
let window = 1e-3
let f_clk = 500e3
let q_l = 6.468e-15
let q_h = 83.27e-15
let leak = $leak
let slope = $slope
let density = leak / (q_l * f_clk)
let c_unit = q_l / 0.75
let v_rms = $ktc_l
if density > 0.95
  let density = leak / (q_h * f_clk)
  let c_unit = q_h / 0.75
  let v_rms = $ktc_h
end
let pulses = density * f_clk * window
let sigma_shot = $shot_density / sqrt(2 * window)
* onoise_total is an rms voltage, so each share moves C times it
let sigma_ktc = sqrt(2 * pulses) * v_rms * c_unit / window
let sigma_i = sqrt(sigma_shot^2 + sigma_ktc^2)
let resolution = 1e3 * sigma_i / slope
let leakage_na = leak * 1e9
let shot_fa = sigma_shot * 1e15
let ktc_fa = sigma_ktc * 1e15
echo "leakage_na = $&leakage_na"
echo "shot_fa = $&shot_fa"
echo "ktc_fa = $&ktc_fa"
echo "resolution_mk = $&resolution"
.endc
.end
