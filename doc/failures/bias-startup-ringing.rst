Ringing on the measured bias current
====================================

After the start-up change the startup testbench reported 3.5 us of settling at
slow, against 0.25 us before. The bias current alternated by about 1.5% from
one time step to the next for several microseconds.

The alternation came from the trapezoidal integration of the current through
the ammeter, which feeds the wire capacitor and the gate of the buffer's bias
diode. Node voltages were smooth.

The testbench now uses Gear integration. Settling is 0.19 to 0.35 us over the
three corners and the temperature ends.
