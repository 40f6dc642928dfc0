* ==============================================================================
* loop_fixture.spice   Sources, sensor and replica of the loop benches
* ==============================================================================

.include ../spice/addleak.spice

* supplies and bench reference
vsup    vdd_src 0 {vdd}
rsup    vdd_src vdd 1
vref_in vri_src 0 {vri}
rri     vri_src vri 100

* clock, reset released at 5 us, range
vclk    clk_src 0 pulse(0 {vdd} 0 5n 5n 995n 2u)
rclk    clk_src clk 200
vrstn   rst_src 0 pwl(0 0 4990n 0 5000n {vdd})
rrst    rst_src rst_n 1k
vrng    rng_src 0 {range*vdd}
rrng    rng_src range 1k

* sensor, with DOUT and VALID loaded as by a standard-cell input
xdut vdd 0 vri clk rst_n range dout valid
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11
+ n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 addleak
cload_dout  dout  0 5f
cload_valid valid 0 5f

* replica diode at the V_REF level gives the diode's own leakage
vrep    rep 0 {vri*11/30}
xrep    rep 0 addleak_sense_diode
