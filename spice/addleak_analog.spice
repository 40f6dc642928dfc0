* ==============================================================================
* addleak_analog.spice   Analog top of the Addleak sensor
* ==============================================================================

.subckt addleak_analog VDD VSS VRI CLK RST_N RANGE_Q RECHARGE CLK_S COMP

* integration node; the DAC and bank switch drivers run from VRI, so no
* gate swing on the packet's switches follows VDD
xdiode     NODE VSS                                        addleak_sense_diode
xreset     NODE VREF RST_B VDD VSS                         addleak_reset_switch
xdac       NODE VPRE VRST CHG_B SH_L SH_H RST_DAC_B VRI VDD VSS addleak_dac
cwire_node NODE VSS 20f

* timed precharge from the ladder tap; the bank and the top plates are
* reset into V_RST, so V_REF takes no reset charge
xbank      VTAP VPRE VRST CHG_B RST_BANK_B VRI VDD VSS     addleak_bank

* buffer and comparator
xbias      IBIAS VDD VSS                                   addleak_bias
xbuffer    NODE VBUF VBUF IBIAS VDD VSS                    addleak_buffer
xcomp      VBUF VREF CLK COMP VDD VSS                      addleak_comparator
cwire_vbuf VBUF VSS 20f

* references
xladder    VRI VTAP VREF VRST RST VSS                      addleak_ladder
cwire_vtap VTAP VSS 30f
cwire_vref VREF VSS 30f
cwire_vrst VRST VSS 30f

* clock phases
xphase     CLK RST_N RANGE_Q RECHARGE CLK_S CHG_B SH_L SH_H RST_BANK_B RST_DAC_B RST_B RST VDD VSS addleak_phase_gen

.ends addleak_analog
