* ==============================================================================
* addleak_analog.spice   Analog top of the Addleak sensor
* ==============================================================================

.subckt addleak_analog VDD VSS VRI CLK RST_N RANGE_Q RECHARGE CLK_S COMP

* integration node; the DAC's switch drivers run from VRI, so no gate swing
* on the node's switches follows VDD
xdiode     NODE VSS                                 sense_diode
xreset     NODE VREF RST_B VDD                      reset_switch
xdac       NODE VPRE PRE_B SH_L SH_H VRI VDD VSS    dac
cwire_node NODE VSS 20f

* buffer and comparator
xbias      IBIAS VDD VSS                            bias
xbuffer    NODE VBUF VBUF IBIAS VDD VSS             buffer
xcomp      VBUF VREF CLK COMP VDD VSS               comparator
cwire_vbuf VBUF VSS 20f

* references
xladder    VRI VPRE VREF VSS                        ladder
cwire_vpre VPRE VSS 30f
cwire_vref VREF VSS 30f

* clock phases
xphase     CLK RST_N RANGE_Q RECHARGE CLK_S PRE_B SH_L SH_H RST_B VDD VSS phase_gen

.ends addleak_analog
