Bias, comparator and RAT replica
================================

Design
------

The bias block forces VREF across the off-chip REXT with an OTA and a PMOS
stage, and copies the REXT current to IREF and to the DCO. VREF is half the
supply from a divider of two equal res_xhigh_po halves. The replica is one
tdc_segment with a search leg of half a code step below it, fed by IREF and
compared with VREF by a clocked comparator. Because IREF is VREF/REXT, the comparator balances when
the replica equals REXT (10 kohm), whatever VREF is, and the segment's design
value is also 10 kohm.

- Bias. An nfet_01v8_lvt pair with a pfet_01v8_lvt load drives the gate line of
  three pfet_01v8_lvt mirrors of eight w=5 l=1 units each. One mirror feeds
  REXT, one is IREF (1:1) and one feeds an nfet mirror of 9:10 that sinks IBIAS
  from the DCO's diode. A 1 pF MIM across the REXT stage compensates the loop.
  The OTA tail is set by a res_xhigh_po, so the block needs no start-up
  circuit.
- Replica. The segment's main resistor is at the top (IREF) and its legs near
  VSS, where its pass gates have full drive. RAT code r gives
  (0.823 + 0.025 r) x 10 kohm, so 10 kohm lies near code 0111 and the reset
  code 1000 gives 10.23 kohm. The range sits below nominal because the kit's
  spread is wider upward than downward (see the note on the RAT range). The
  search leg is two copies in parallel of the segment's leg 0 resistors
  (134 ohm), bypassed by an nfet_01v8_lvt of 8 ohm when SEARCH is low, so its
  step is 1.27 % of 10 kohm, half a code step.
  Each RAT bit passes through one kit inverter (RB, for the nfet gates) and a
  second one (R, for the pfet gates). The replica node carries 1 pF of MIM
  against the comparator's kickback.
- Comparator. A StrongARM with a pfet_01v8_lvt input pair, reset low while CK
  is low, and a latch of two kit nor2 gates. CK passes through one kit inv_2
  inside the block. OUT is high when INP is above INN and holds until the next
  rising CK edge.

Interfaces
----------

.. list-table::
   :header-rows: 1

   * - Block and port
     - Direction
     - Level or load
   * - bias REXT
     - analog
     - 10 kohm (0.1 %) to VSS off chip, 0.9 V at tt
   * - bias IREF
     - current out
     - 90 uA sourced at tt (85 at ss, 95 at ff), for a load near 0.9 V
   * - bias VREF
     - voltage out
     - VDD/2, 13 kohm source with 1.8 pF
   * - bias IBIAS
     - current in
     - 101 uA sunk at tt (94 to 108 uA over the corners) from a diode near 1 V
   * - tdc_rat RAT0..RAT3, SEARCH
     - digital in
     - one inv_1 input each
   * - tdc_rat CK
     - clock in
     - one inv_2 input; the decision follows the rising edge
   * - tdc_rat CMP, comparator OUT
     - digital out
     - inv_1 output, high when the replica is above VREF
   * - comparator INP, INN
     - analog in
     - pfet gates (w=4 l=0.35), common mode near VDD/2

The bias block draws 416 uA at tt with IREF and IBIAS loaded (0.75 mW), and
0.66 to 0.85 mW over the corners.

Bench
-----

The rat bench (benches/rat.sp) runs rat_ctrl through logic_cosim. It reads the
segment at the reset code 1000 before RSTN rises, lets the search run, and
reads the tuned replica (segment alone, search leg off) over the REF cycle that
ends at 690 ns. The figures are:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - kit_error_pct, tuned_error_pct
     - abs(R_replica/R_target - 1) in %, with the kit's spread or a whole
       spread, where R_target is the segment's design value of 10 kohm
   * - kit_sign_change, spread_sign_change
     - 1 when CALFAIL stayed low
   * - tuned_code
     - RAT code at the end of the search
   * - leg_spread_pct
     - segment at code 1000 against its design value of 1.023 x 10 kohm, in %

The whole spread (rspread) scales the kit's three poly parameters, and the
bench raises an error when the resistor corner is not one that it knows. At
rspread = 0 the kit's values are left as they are.

Results
-------

Schematic runs of ``signoff sim signoff/pufloc.toml rat --corner tt -j 2``,
``--corner ss -j 2`` and ``--corner ff -j 2``, and ``--corner tt --at temp=27
-j 2`` for the 27 C row, with the segment and replica as they stand now. The
code 1000 spread is the segment alone against 1.023 x 10 kohm.

.. list-table::
   :header-rows: 1

   * - Point
     - Code
     - Error (%)
     - No flag
     - Code 1000 spread (%)
   * - tt, 27 C
     - 0111
     - 0.08
     - 1
     - -0.02
   * - tt, rspread -13
     - 1101
     - 0.05
     - 1
     - -12.9
   * - tt, rspread +17
     - 0001
     - 1.07
     - 1
     - +16.7
   * - tt, -40 C
     - 1000
     - 0.07
     - 1
     - -2.4
   * - tt, 125 C
     - 0101
     - 0.46
     - 1
     - +4.6
   * - ss, -40 C
     - 0011
     - 0.87
     - 1
     - +10.2
   * - ss, 125 C
     - 0001
     - 0.88
     - 1
     - +18.0
   * - ff, -40 C
     - 1111
     - 0.97
     - 1
     - -15.9
   * - ff, 125 C
     - 1011
     - 1.24
     - 1
     - -10.0

Every row of rat_corners, rat_in_range, rat_range and rat_spread_no_flag is
met. The error is set by where 10 kohm falls between two codes, and it stays
under half a code step (1.26 % at tt, 1.45 % at ss and 125 C). The two ends of
the range keep about 2 % in hand. In plain operating points with an ideal
current source and ideal gate levels, code 0000 reads 9.79 kohm at ss and
125 C, and code 1111 with the search leg in reads 10.21 kohm at ff and -40 C.

Not covered
-----------

- Mismatch was not simulated. The comparator's input pair and the IREF mirror
  will add offsets of a few tenths of a percent in silicon.
- The decision that rat_ctrl uses after a code change is made under three
  time constants of the replica node later, so the search leans by roughly
  0.1 % towards continuing.
