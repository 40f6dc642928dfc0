Addleak DAC charge per pulse
* ==============================================================================
* dac.sp   DAC packets on the loop's phases into the sense diode
* ==============================================================================
.option num_threads=1

* supplies and reference
vsup   vdd_src 0 {vdd}
rsup   vdd_src vdd 1
vref_in vri_src 0 {vri}
rri    vri_src vri 100
xladder vri vpre_tap vref 0 ladder
vqmeas vpre_tap vpre 0

* the charge drawn from V_PRE, integrated by the simulator itself: 1 V is 1 pF x 1 V
fq     0 qacc vqmeas 1
cq     qacc 0 1p
rq     qacc 0 1e15
.ic v(qacc)=0

* clock, reset and range through real edges
vclk   clk_src 0 pulse(0 {vdd} 0 5n 5n 995n 2u)
rclk   clk_src clk 200
vrst   rst_src 0 pwl(0 0 4990n 0 5000n {vdd})
rrst   rst_src rst_n 1k
vrng   rng_src 0 {range*vdd}
rrng   rng_src range_q 1k

* RECHARGE patterns near each range's pulse density at its upper temperature
* L: 2 of 5 cycles (0.40), H: 13 of 25 cycles (0.52), changing where CLK_S samples,
* written out for 50 cycles after 3 of reset because a repeated PWL stuck high
vpat_l pat_l 0 pwl(
+ 0 0 10175n 0 10180n {vdd} 12175n {vdd} 12180n 0 14175n 0 14180n {vdd} 16175n {vdd}
+ 16180n 0 20175n 0 20180n {vdd} 22175n {vdd} 22180n 0 24175n 0 24180n {vdd} 26175n {vdd}
+ 26180n 0 30175n 0 30180n {vdd} 32175n {vdd} 32180n 0 34175n 0 34180n {vdd} 36175n {vdd}
+ 36180n 0 40175n 0 40180n {vdd} 42175n {vdd} 42180n 0 44175n 0 44180n {vdd} 46175n {vdd}
+ 46180n 0 50175n 0 50180n {vdd} 52175n {vdd} 52180n 0 54175n 0 54180n {vdd} 56175n {vdd}
+ 56180n 0 60175n 0 60180n {vdd} 62175n {vdd} 62180n 0 64175n 0 64180n {vdd} 66175n {vdd}
+ 66180n 0 70175n 0 70180n {vdd} 72175n {vdd} 72180n 0 74175n 0 74180n {vdd} 76175n {vdd}
+ 76180n 0 80175n 0 80180n {vdd} 82175n {vdd} 82180n 0 84175n 0 84180n {vdd} 86175n {vdd}
+ 86180n 0 90175n 0 90180n {vdd} 92175n {vdd} 92180n 0 94175n 0 94180n {vdd} 96175n {vdd}
+ 96180n 0 100175n 0 100180n {vdd} 102175n {vdd} 102180n 0 104175n 0 104180n {vdd})
vpat_h pat_h 0 pwl(
+ 0 0 8175n 0 8180n {vdd} 10175n {vdd} 10180n 0 12175n 0 12180n {vdd} 14175n {vdd}
+ 14180n 0 16175n 0 16180n {vdd} 18175n {vdd} 18180n 0 20175n 0 20180n {vdd} 22175n {vdd}
+ 22180n 0 24175n 0 24180n {vdd} 26175n {vdd} 26180n 0 28175n 0 28180n {vdd} 30175n {vdd}
+ 30180n 0 32175n 0 32180n {vdd} 34175n {vdd} 34180n 0 36175n 0 36180n {vdd} 38175n {vdd}
+ 38180n 0 40175n 0 40180n {vdd} 42175n {vdd} 42180n 0 44175n 0 44180n {vdd} 46175n {vdd}
+ 46180n 0 48175n 0 48180n {vdd} 50175n {vdd} 50180n 0 52175n 0 52180n {vdd} 56175n {vdd}
+ 56180n 0 58175n 0 58180n {vdd} 60175n {vdd} 60180n 0 62175n 0 62180n {vdd} 64175n {vdd}
+ 64180n 0 66175n 0 66180n {vdd} 68175n {vdd} 68180n 0 70175n 0 70180n {vdd} 72175n {vdd}
+ 72180n 0 74175n 0 74180n {vdd} 76175n {vdd} 76180n 0 78175n 0 78180n {vdd} 80175n {vdd}
+ 80180n 0 82175n 0 82180n {vdd} 84175n {vdd} 84180n 0 86175n 0 86180n {vdd} 88175n {vdd}
+ 88180n 0 90175n 0 90180n {vdd} 92175n {vdd} 92180n 0 94175n 0 94180n {vdd} 96175n {vdd}
+ 96180n 0 98175n 0 98180n {vdd} 100175n {vdd} 100180n 0 102175n 0 102180n {vdd})
* the other range's pattern sits behind 1 GOhm
rpat_l pat_l recharge {1k + range*1g}
rpat_h pat_h recharge {1g - range*(1g - 1k)}

* blocks
xphase clk rst_n range_q recharge clk_s pre_b sh_l sh_h rst_b vdd 0 phase_gen
xdac   node vpre pre_b sh_l sh_h vri vdd 0 dac
xdiode node 0 sense_diode
xreset node vref rst_b vdd reset_switch
cwire_node node 0 20f

.tran 20n 106.5u
.save v(qacc) v(node) v(vpre) v(vref) v(range_q)

.control
run
meas tran qstart find v(qacc) at=6u
meas tran qend find v(qacc) at=106u
meas tran vpre_avg avg v(vpre) from=6u to=106u
meas tran vref_avg avg v(vref) from=6u to=106u
meas tran node_avg avg v(node) from=6u to=106u
meas tran range_avg avg v(range_q) from=6u to=106u

* 20 pulses in 50 cycles in L, 26 in H
let pulses = 20
if range_avg > 0.9
  let pulses = 26
end
let q = (qend - qstart) * 1e-12 / pulses * 1e15
let swing = vpre_avg - vref_avg
let offset = (node_avg - vref_avg) * 1e3
echo "q_fc = $&q"
echo "swing_v = $&swing"
echo "node_offset_mv = $&offset"
.endc
.end
