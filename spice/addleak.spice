* ==============================================================================
* addleak.spice   Addleak sensor IP, analog top and logic
* ==============================================================================

.include addleak_analog.spice
.include addleak_logic.spice

* COUNT is the decimator's open-window count, an observation port for benches
.subckt addleak VDD VSS VRI CLK RST_N RANGE DOUT VALID
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 CODE10 CODE11
+ COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6 COUNT7 COUNT8 COUNT9 COUNT10 COUNT11

xanalog VDD VSS VRI CLK RST_N RANGE_Q DOUT CLK_S COMP addleak_analog
xlogic  CLK_S RST_N COMP CLK RANGE DOUT RANGE_Q VALID
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 CODE10 CODE11
+ COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6 COUNT7 COUNT8 COUNT9 COUNT10 COUNT11
+ VDD VSS addleak_logic_io

.ends addleak
