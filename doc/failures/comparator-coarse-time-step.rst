Coarse time step decided the comparator
=======================================

A clocked ramp with a 5 ns print step gave node-referred thresholds between
-5 mV and -23 mV that jumped with the supply, and single edges at a fixed
input were decided the wrong way. At 1.98 V the comparator flipped with the
input 22 mV below the reference.

The step control took each 2 ns evaluation in one or two steps. The
difference between the two sides is far below the relative tolerance on
nodes that swing the whole supply, so numerical error chose the winner.
A bisection of single edges gave 3.3 mV at a 0.5 ns maximum step, 4.6 mV at
0.2 ns, and 2.44 mV at both 50 ps and 20 ps.

The testbench limits the step to 50 ps. At that step a clocked ramp costs
several seconds a cycle, so the threshold is found by bisecting the buffer
input over single clock edges from the settled operating point. The kick
of the previous decision leaves less than 10 uV on the reference tap after
the 2 us period, so one edge stands for the running comparator.
