* =============================================================================
* addleak_logic.spice   Logic through d_cosim, with kit-device output drivers
* =============================================================================

* The d_cosim model card is not in this file. Every deck that includes it
* must carry the line below, because signoff replaces $ROOT only in the
* deck itself:
*
*   .model addleak_logic_model d_cosim(simulation="$ROOT/build/logic/addleak_logic.so")
*
* The library is built by `make logic-build`. d_cosim connects the bits of
* each vector most significant first, so the digital nodes below follow the
* order of the inputs and outputs vectors of addleak_logic.

.subckt addleak_logic_io CLK_S RST_N COMP CLK RANGE RECHARGE RANGE_Q VALID
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 CODE10 CODE11
+ COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6 COUNT7 COUNT8 COUNT9 COUNT10
+ COUNT11 VDD VSS

* -----------------------------------------------------------------------------
* Bridge models
* -----------------------------------------------------------------------------
* One threshold at half the supply, as in a CMOS input. The input delay is
* kept at 0.1 ns so that the analog edge sets the timing. The model delay of
* 0.4 ns stands for the clock-to-output time of a sky130_fd_sc_hd flip-flop.
* The output bridges ramp in 2 ns, which spares the time step while the
* drivers restore a kit-device edge on every pin that the analog side reads.
.model addleak_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=0.1n fall_delay=0.1n)
.model addleak_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1f t_rise=2n t_fall=2n)

* -----------------------------------------------------------------------------
* Inputs
* -----------------------------------------------------------------------------
ain [CLK_S RST_N COMP CLK RANGE] [d_clk_s d_rst_n d_comp d_clk d_range] addleak_adc

* -----------------------------------------------------------------------------
* Logic
* -----------------------------------------------------------------------------
alogic [d_clk_s d_rst_n d_comp d_clk d_range]
+ [d_recharge d_range_q d_valid
+ d_code11  d_code10  d_code9  d_code8  d_code7  d_code6
+ d_code5   d_code4   d_code3  d_code2  d_code1  d_code0
+ d_count11 d_count10 d_count9 d_count8 d_count7 d_count6
+ d_count5  d_count4  d_count3 d_count2 d_count1 d_count0]
+ addleak_logic_model

* -----------------------------------------------------------------------------
* Outputs
* -----------------------------------------------------------------------------
* RECHARGE and RANGE_Q enter the phase generator, so kit inverters drive them.
* VALID and CODE leave the IP for standard-cell logic, and COUNT is an
* observation port for the loop bench. Those leave on their bridges, which
* spares 52 transistors that each loop run would otherwise evaluate.
aout [d_recharge d_range_q] [n_recharge n_range_q] addleak_dac
apins [d_valid
+ d_code11  d_code10  d_code9  d_code8  d_code7  d_code6
+ d_code5   d_code4   d_code3  d_code2  d_code1  d_code0]
+ [VALID
+ CODE11  CODE10  CODE9  CODE8  CODE7  CODE6
+ CODE5   CODE4   CODE3  CODE2  CODE1  CODE0] addleak_dac
acount [d_count11 d_count10 d_count9 d_count8 d_count7 d_count6
+ d_count5  d_count4  d_count3 d_count2 d_count1 d_count0]
+ [COUNT11 COUNT10 COUNT9 COUNT8 COUNT7 COUNT6
+ COUNT5  COUNT4  COUNT3  COUNT2  COUNT1  COUNT0] addleak_dac

xdrv_recharge n_recharge RECHARGE VDD VSS addleak_logic_driver
xdrv_range_q  n_range_q  RANGE_Q  VDD VSS addleak_logic_driver

.ends addleak_logic_io
