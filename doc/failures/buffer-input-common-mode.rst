Buffer tail in triode at 0.55 V of common mode
==============================================

1 Symptom
---------

With the sense node moved to V_REF = 0.55 V, the buffer's NMOS input stage
no longer had room for its tail. An operating point at ss, 1.62 V and 40 C,
with the input held at 0.55 V, put the tail at 0.114 V. The tail device had
a drain-source voltage 17 mV below its saturation voltage and carried
1.50 uA, against 1.74 uA for twice the current of MB. The buffer still
followed, so no row failed, but every millivolt that the node fell below
V_REF came off the tail.

2 Cause
-------

The nfet_01v8_lvt pair (16 um by 2 um) needed 0.44 V of gate-source voltage
at ss and 40 C. That left the tail 0.11 V of the 0.55 V common mode, below
the 0.13 V that the NMOS tail needs to stay saturated.

3 Change
--------

The input stage became a pfet_01v8_lvt pair with its well on the tail, so
no body effect raises its threshold and only its gates touch INP. The first
stage now hangs from VDD, and the 0.55 V input leaves the tail near 1.06 V
at ss, 1.62 V and 40 C. IBIAS still enters the diode MB. A copy of MB feeds
a PMOS diode, and the tail and the second-stage current source repeat that
diode's unit. Every PMOS copy keeps 4 um fingers and at least 8 um of total
width, because the kit picks a model bin by total width, and copies in
different bins set currents up to 25% apart. The mirror load runs near
threshold, so its gate stays low enough for the pair at ff and 125 C, where
the PMOS threshold falls to 0.18 V.

The device sizes before and after the change are listed below (W and L in
um).

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - Device
     - Before
     - After
   * - M1, M2, input pair
     - nfet_01v8_lvt, 16/2, nf=2, body on VSS
     - pfet_01v8_lvt, 40/3, nf=4, well on TAIL
   * - M3, M4, mirror load
     - pfet_01v8_lvt, 4/6
     - nfet_01v8, 8/4, nf=4
   * - M5, tail
     - nfet_01v8, 2/2, nf=2, from MB
     - pfet_01v8_lvt, 16/2, nf=4, two M9 units
   * - M6, second stage
     - pfet_01v8_lvt, 8/1, nf=4
     - nfet_01v8, 24/1, nf=12
   * - M7, second-stage current source
     - nfet_01v8, 12/2, nf=12, from MB
     - pfet_01v8_lvt, 64/2, nf=16, eight M9 units
   * - M8, copy of MB
     - none
     - nfet_01v8, 1/2
   * - M9, PMOS diode
     - none
     - pfet_01v8_lvt, 8/2, nf=2
   * - MB, bias input diode
     - nfet_01v8, 1/2
     - unchanged
   * - RZ, nulling resistor
     - res_high_po, 0.35/30
     - unchanged
   * - CC, Miller capacitor
     - cap_mim_m3_1, 16 by 16 (0.52 pF)
     - cap_mim_m3_1, 14 by 14 (0.41 pF)

The headroom with the input at 0.55 V is given below. The margin is the
drain-source voltage less the saturation voltage, from a DC operating point
with the bias cell in place.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Corner
     - Tail
     - Tail margin
     - Pair margin
   * - ss, 1.62 V, 40 C, before
     - 0.114 V
     - -0.017 V
     - 0.70 V
   * - ss, 1.62 V, 40 C, after
     - 1.063 V
     - 0.451 V
     - 0.391 V
   * - ff, 1.98 V, 125 C, after
     - 0.783 V
     - 1.031 V
     - 0.128 V

The buffer's own figures before and after the change are given below, from
`signoff sim` with no mismatch samples (schematic netlists). Each cell gives
the worst value over the typical, slow and fast corners.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Before
     - After
   * - psrr.dc_db
     - 83.3 dB
     - 94.5 dB
   * - psrr.at_100k_db
     - 32.8 dB
     - 71.0 dB
   * - stability.phase_margin_deg
     - 65.8 deg
     - 72.4 deg
   * - stability.gbw_mhz
     - 3.54 MHz
     - 4.22 MHz
   * - stability.dc_gain_db
     - 69.8 dB
     - 70.5 dB
   * - psrr.buffer_ua
     - 16.9 uA
     - 16.1 uA
   * - psrr.offset_mv, sigma of 30 samples at typical
     - 1.25 mV
     - 1.29 mV

4 Coverage
----------

Rows buffer_psrr_dc, buffer_psrr_100k and buffer_phase_margin run the buffer
at ss, 1.62 V and 40 C with its input on the V_REF tap, and estimate_L and
estimate_H run it inside the loop at the same corner. None of them fell
while the old tail was in triode (83.6 dB, 32.8 dB and 72.4 deg at slow), so
they guard the buffer's function but not its headroom. The headroom above is
taken from an operating point outside signoff, and no locked row measures
it yet.
