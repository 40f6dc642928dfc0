* ==============================================================================
* addleak_analog.spice   Analog top of the Addleak sensor
* ==============================================================================

.subckt addleak_analog VDD VSS VRI CLK RST_N RANGE_Q RECHARGE CLK_S COMP

* integration node; the DAC and bank switch drivers run from VRI, so no
* gate swing on the packet's switches follows VDD
xdiode     NODE VSS                                        sense_diode
xreset     NODE VREF RST_B VDD                             reset_switch
xdac       NODE VPRE VREF CHG_B SH_L SH_H RST_DAC_B VRI VDD VSS dac
cwire_node NODE VSS 20f

* timed precharge from the ladder tap
xbank      VTAP VPRE VREF CHG_B RST_BANK_B VRI VDD VSS     bank

* buffer and comparator
xbias      IBIAS VDD VSS                                   bias
xbuffer    NODE VBUF VBUF IBIAS VDD VSS                    buffer
xcomp      VBUF VREF CLK COMP VDD VSS                      comparator
cwire_vbuf VBUF VSS 20f

* references
xladder    VRI VTAP VREF VSS                               ladder
cwire_vtap VTAP VSS 30f
cwire_vref VREF VSS 30f

* clock phases
xphase     CLK RST_N RANGE_Q RECHARGE CLK_S CHG_B SH_L SH_H RST_BANK_B RST_DAC_B RST_B VDD VSS phase_gen

.ends addleak_analog
