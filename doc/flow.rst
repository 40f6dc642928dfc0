OpenROAD flow of the logic
==========================

1 Design
--------

The logic of the sensor (rtl/addleak_sampler.sv and rtl/addleak_decimator.sv)
is placed and routed on sky130_fd_sc_hd by the stock OpenROAD-flow-scripts
(ORFS) Makefile of $FLOW_HOME, platform sky130hd. The top is
rtl/addleak_digital.sv, which instantiates the two blocks unchanged and gives
them named ports. The d_cosim wrapper rtl/addleak_logic.sv instantiates the
same top, so the benches and the layout share one netlist.

The ports of addleak_digital are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - CLK, 500 kHz; clocks the decimator
   * - clk_s
     - input
     - CLK_S from the phase generator; clocks the sampler
   * - rst_n
     - input
     - asynchronous active-low reset of every register
   * - comp
     - input
     - comparator decision, sampled by CLK_S
   * - range
     - input
     - range pin (0 is L, 1 is H), synchronised by the decimator
   * - recharge
     - output
     - RECHARGE, the sampled decision (DOUT)
   * - range_q
     - output
     - range in force; selects the DAC packet
   * - valid
     - output
     - CODE belongs to a whole window of the selected range
   * - code[11:0]
     - output
     - pulse count of the last window
   * - count[11:0]
     - output
     - pulse count of the window in progress

2 Running the flow
------------------

The flow is run by one script, flow/run.sh, through either command below.

::

    make flow
    signoff sim signoff/addleak.toml flow

``make logic`` runs it after the Icarus reset test and the Verilator
testbench. The script empties build/flow, runs the ORFS Makefile up to its
``finish`` target (synthesis, floorplan, placement, clock tree synthesis,
routing, fill and GDS) with WORK_HOME set to build/flow, and then times the
routed design in three OpenROAD sessions of its own. Each session reads
6_final.odb, exactly one Liberty file and the committed SDC, extracts the
routed nets with OpenRCX and checks with check_setup that every endpoint is
constrained. The slow and fast sessions apply the derate and write their
setup and hold path reports, and the typical session reports power, area and
die size. A run takes about 90 s on two threads.

The figures are read from the timer's reports by scripts/sta_report.py.
Setup and hold slack are the smallest slack of any path in the slow and fast
reports. The worst setup path and the worst hold path of each corner are
reported once more with six digits, first with the derate and then with it
removed (unset_timing_derate), through the same pins. The derate printed is
the change of the path's summed cell and net delays (launch clock included),
late on the setup path and early on the hold path, and the smallest of the
four is printed. A flow that loses its derate therefore prints 0, and a
report that cannot be read stops the run. The script exits non-zero with a line
starting ``flow:`` on stderr when a step fails, when the flow writes under
$FLOW_HOME, when a report is missing or when a figure is not a number. Slew
or capacitance violations at either timing corner also fail the run.

3 Settings
----------

The flow's settings are given in flow/config.mk and in the script, and are
listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Setting
     - Value
   * - synthesis front end
     - read_slang (SYNTH_HDL_FRONTEND = slang), ABC area script
   * - repair corners
     - CORNERS = slow fast (ss_100C_1v60 and ff_n40C_1v95)
   * - hold repair margin
     - HOLD_SLACK_MARGIN = 0.1 ns
   * - slow timing corner
     - sky130_fd_sc_hd__ss_100C_1v60 with the max RC rules
   * - fast timing corner
     - sky130_fd_sc_hd__ff_n40C_1v95 with the min RC rules
   * - power corner
     - sky130_fd_sc_hd__tt_025C_1v80 with the nominal RC rules
   * - RC rules
     - $PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A.{max,min,nom}.calibre
   * - derate
     - 5%, early 0.95 and late 1.05, on cell and net delays
   * - die
     - 80 um by 80 um, core from (5, 5) to (75, 75) um
   * - placement density
     - 0.70
   * - threads
     - NUM_CORES = 2, and two threads in each timing session

The Liberty files are those of $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib.
The slow and fast corners are the same as signoff's own for sky130hd.

4 Constraints
-------------

flow/constraint.sdc defines the two clocks listed below. CLK_S follows CLK by
150 to 200 ns, and it is timed at 150 ns because that edge leaves COMP the
least setup margin. RECHARGE is launched by CLK_S and captured by the next
rise of CLK. Both clocks carry 0.20 ns of setup and 0.05 ns of hold
uncertainty.

.. list-table::
   :header-rows: 1
   :widths: 16 14 20 50

   * - Clock
     - Port
     - Period
     - Waveform
   * - CLK
     - clk
     - 2000 ns
     - rises at 0 ns, falls at 1000 ns
   * - CLK_S
     - clk_s
     - 2000 ns
     - rises at 150 ns, falls at 1000 ns

Every input is driven by a sky130_fd_sc_hd__buf_2 and every output carries
10 fF. The port delays below follow the analog side of the sensor.

.. list-table::
   :header-rows: 1
   :widths: 18 14 12 12 44

   * - Port
     - Reference
     - Min (ns)
     - Max (ns)
     - Reason
   * - comp
     - CLK rise
     - 0
     - 100
     - valid from 100 ns after CLK rises until the next rise
   * - rst_n
     - CLK fall
     - 0
     - 500
     - released in the low phase of CLK
   * - range
     - CLK rise
     - 0
     - 1000
     - static pin behind a synchroniser, no hold check
   * - recharge
     - CLK_S rise
     - 0
     - 1950
     - the share reads it 59 ns after CLK_S at the earliest
   * - range_q
     - CLK rise
     - 0
     - 1800
     - sets the packet of the next share, 200 ns after CLK or later
   * - code, count, valid
     - CLK rise
     - 0
     - 1000
     - read at the next rise of CLK

The power figure uses the clocks of the SDC (500 kHz each). COMP and the
sampler's output toggle once per cycle with a 50% duty, which is the most
they can, and RST_N and RANGE do not toggle.

5 Figures
---------

The figures below were printed by ``signoff sim signoff/addleak.toml flow``
(which runs ``make -s flow``) on commit d6f498e. Setup and hold slack are
the worst over the slow and fast corners, and each row with a limit was
judged met.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 36

   * - Figure
     - Value
     - Limit
     - Meaning
   * - route_violations
     - 0
     - at most 0
     - violations after detailed routing
   * - setup_slack_ns
     - 48.451
     - at least 0
     - the sampler to the recharge port, slow corner
   * - hold_slack_ns
     - 0.171
     - at least 0
     - decimator register to register, fast corner
   * - derate_pct
     - 5
     - at least 5
     - derate read back from the worst setup and hold paths
   * - area_um2
     - 2907.8
     -
     - standard cells, without fill and tap cells
   * - cells
     - 308
     -
     - standard cells, without fill and tap cells
   * - power_uw
     - 2.26
     -
     - total power at typical
   * - die_um
     - 80
     -
     - side of the square die

The 308 cells are 50 registers, 216 logic cells, one tie cell, 30 port
buffers (the clock inputs have none), 7 clock tree cells and 4 buffers from
placement repair.

6 Departures from the stock flow
--------------------------------

No file under $FLOW_HOME is changed. Three points of the installed flow are
worked round in flow/config.mk and flow/run.sh, as listed below.

- ABC_CLOCK_PERIOD_IN_PS is set to 2000000. The stock rule takes the first
  ``-period`` word of the SDC's text, which here is the Tcl variable
  ``$period``. It then writes an empty clock_period.txt and ABC runs without
  a delay target, with no error.
- The ORFS Makefile is run with MAKEFLAGS, MFLAGS and MAKELEVEL removed from
  its environment. Otherwise a variable given on the project's make command
  line (CORNER, for example) would reach the ORFS Makefile as one of its own.
- The timing sessions count slew and capacitance violations only.
  sta::max_fanout_violation_count crashes OpenROAD when the SDC sets no
  fanout limit (doc/failures/flow-fanout-count-crash.rst).

The flow's ``make lvs`` target fails as installed and is not run.
