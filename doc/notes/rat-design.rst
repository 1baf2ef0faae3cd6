Bias, comparator and RAT replica
================================

Design
------

The bias block forces VREF across the off-chip REXT with an OTA and a PMOS
stage, and copies the REXT current to IREF and to the DCO. VREF is half the
supply from a divider of two equal res_xhigh_po halves. The replica is one
tdc_segment with a 1 % leg below it, fed by IREF and compared with VREF by a
clocked comparator. Because IREF is VREF/REXT, the comparator balances when
the replica equals REXT (10 kohm), whatever VREF is, and the segment's design
value is also 10 kohm.

- Bias. An nfet_01v8_lvt pair with a pfet_01v8_lvt load drives the gate line of
  three pfet_01v8_lvt mirrors of eight w=5 l=1 units each. One mirror feeds
  REXT, one is IREF (1:1) and one feeds an nfet mirror of 9:10 that sinks IBIAS
  from the DCO's diode. A 1 pF MIM across the REXT stage compensates the loop.
  The OTA tail is set by a res_xhigh_po, so the block needs no start-up
  circuit.
- Replica. The segment's main resistor is at the top (IREF) and its legs near
  VSS, where its pass gates have full drive. The 1 % leg is two copies in
  parallel of the segment's leg 0 resistors (109 ohm), bypassed by an
  nfet_01v8_lvt of 8 ohm when SEARCH is low, so the step is 1.02 % of 10 kohm.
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
reads the tuned replica (segment alone, 1 % leg off) over the REF cycle that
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
     - segment at code 1000 against 1.01 x 10 kohm, in %

The whole spread (rspread) scales the kit's three poly parameters, and the
bench raises an error when the resistor corner is not one that it knows. At
rspread = 0 the kit's values are left as they are.

Results
-------

Schematic runs of ``signoff sim signoff/pufloc.toml rat --corner tt`` and
``--corner ss,ff`` with tdc_segment.sp as it stood during this work. The code
1000 spread is the segment alone against 1.01 x 10 kohm.

.. list-table::
   :header-rows: 1

   * - Point
     - Code
     - Error (%)
     - No flag
     - Code 1000 spread (%)
   * - tt, rspread -13
     - 1111
     - 0.34
     - 1
     - -12.8
   * - tt, rspread +17
     - 0000
     - 1.03
     - 1
     - +16.9
   * - tt, -40 C
     - 1001
     - 0.78
     - 1
     - -2.3
   * - tt, 125 C
     - 0101
     - 0.36
     - 1
     - +4.7
   * - ss, -40 C
     - 0011
     - 0.34
     - 1
     - +10.4
   * - ss, 125 C
     - 0000
     - 0.97
     - 0
     - +18.2
   * - ff, -40 C
     - 1111
     - 2.93
     - 0
     - -15.8
   * - ff, 125 C
     - 1101
     - 0.13
     - 1
     - -9.9

In a plain operating point with 90 uA at tt and 27 C the segment read 10.11
kohm at code 1000, 0.1 % above its design value. The two misses come from its
spread, not from the search. At ss and 125 C it is 18 % high, beyond the 17.6 %
that code 0000 can take back, so 0000 reads 10.10 kohm and the flag is raised
although the error is under 1 %. At ff and -40 C it is 16 % low, beyond the
13.8 % that code 1111 with the 1 % leg reaches, so the search rails at 1111. In
ngspice the kit's own spread there is about -15 % for any mix of the two poly
resistors (see the note on res_xhigh_po).

Not covered
-----------

- Mismatch was not simulated. The comparator's input pair and the IREF mirror
  will add offsets of a few tenths of a percent in silicon.
- The decision that rat_ctrl uses after a code change is made under three
  time constants of the replica node later, so the search leans by roughly
  0.1 % towards continuing.
