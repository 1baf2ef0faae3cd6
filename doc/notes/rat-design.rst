Bias, comparator and RAT replica
================================

Design
------

The bias block forces VREF across the off-chip REXT with an OTA and a PMOS
stage, and copies the REXT current to IREF and to the DCO. VREF is half the
supply from a divider of two equal res_high_po halves. The replica is 13
copies in series of one interpolator string with its legs (tdc_segment), with
a search leg of 1.17 % below them, fed by IREF and compared
with the REXT pin itself by a clocked comparator. IREF is 63/16 of the REXT
current, so the comparator balances when the replica and a trim of 0.18 %
below it are 16/63 of REXT (195.0 ohm a string), whatever VREF and the OTA's
offset are.
The note on the string replica gives its design and figures.

- Bias. An nfet_01v8_lvt pair with a pfet_01v8_lvt load drives the gate line
  of pfet_01v8_lvt mirrors of w=5 l=8 units. Sixteen units feed REXT, 63
  make IREF and sixteen feed an nfet mirror of 9:10 that
  sinks IBIAS from the DCO's diode. The units are long because the error of
  the 1:1 pair falls with length. A 1 pF MIM across the REXT stage compensates
  the loop, a res_high_po sets the OTA tail, and a weak pull-down drags the
  gate line at start-up while REXT is below an lvt threshold.
- Replica. Each copy holds the eight tapped res_high_po of a string and its
  four binary legs with their lvt pass gates, exactly as in tdc_interp, at the
  replica's own code. The search leg is a copy of the string's eighth 4
  (1.17 % of the replica), bypassed by an nfet_01v8_lvt of about 2 ohm when
  SEARCH is low. Each code bit passes through one kit inverter (RB, for the
  nfet gates) and a second one (R, for the pfet gates). The replica node
  carries 0.25 pF of MIM against the latch's kickback. That value was set on
  the earlier 10 kohm replica and has not been revisited for the 2.54 kohm
  stack.
- Comparator. A static preamplifier (nfet_01v8_lvt pair of four w=10 l=2
  units, 45 kohm res_high_po loads, gain 11 to 15, output near 0.95 V) feeds a
  StrongARM with a pfet_01v8_lvt input pair, reset low while CK is low, and a
  latch of two kit nor2 gates. CK passes through one kit inv_2 inside the
  block. OUT is high when INP is above INN and holds until the next rising CK
  edge.
- Clock gate. In pufloc_tdc a kit nor2b_2 makes the comparator's clock from
  NOT REF and CMPEN. The comparator decides at each falling REF edge while
  CMPEN is high, and rests in reset with CMP held otherwise.

Interfaces
----------

.. list-table::
   :header-rows: 1

   * - Block and port
     - Direction
     - Level or load
   * - bias REXT
     - analog
     - 10 kohm (0.1 %) to VSS off chip, 0.9 V at tt, also the comparator's
       reference
   * - bias IREF
     - current out
     - 63/16 of the REXT current, 350 uA sourced at tt, for a load near the REXT
       voltage
   * - bias VREF
     - voltage out
     - VDD/2, 13 kohm source with 1.8 pF, used only by the OTA
   * - bias IBIAS
     - current in
     - 101 uA sunk at tt (95 to 107 uA over the corners) from a diode near 1 V
   * - tdc_rat REPLICA0..REPLICA3, SEARCH
     - digital in
     - one inv_1 input each
   * - tdc_rat CK
     - clock in
     - one inv_2 input; the decision follows the rising edge
   * - tdc_rat CMP, comparator OUT
     - digital out
     - inv_1 output, high when the replica is above REXT
   * - comparator INP, INN
     - analog in
     - nfet gates (80 um2 each), common mode near VDD/2
   * - pufloc_tdc CMPEN
     - digital in
     - one nor2b_2 input; the comparator is clocked while it is high

pufloc and pufloc_tdc carry RAT0..RAT3 to the interpolator and REPLICA0..REPLICA3
to the replica, so the in-lock rerun walks the replica's code alone. The fifth
pin of pufloc_tdc is the REXT node.

Bench
-----

The rat bench (benches/rat.sp) runs the logic through logic_cosim in its own
start-up sequence: reset, the bias count of 128 REF cycles, then the search.
REF runs at 2 ns for most of the bias count, because the logic only counts
edges then, the comparator's clock is gated off and the bias starts settled
from the operating point. The search itself runs on the 8 ns REF. The bench
reads the replica at the reset code 1000 before RSTN rises, and reads the tuned
replica (strings alone, search leg off) over the REF cycle from 24 to 32 ns
after CMPEN falls. It raises an error when the replica's start point is not a
physical one, when the search ends too late to be read before the run stops
at 920 ns, when the search leg is
still in, or when the comparator is still clocked while the tuned replica is
read. The figures are:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - kit_error_pct, tuned_error_pct
     - abs(R_replica/R_target - 1) in %, with the kit's spread or a whole
       spread, where R_target is 16/63 of 10 kohm less the trim (2535.2 ohm)
   * - kit_sign_change, spread_sign_change
     - 1 when CALFAIL stayed low
   * - tuned_code, interp_code
     - replica code at the end of the search, and the code handed to the
       interpolator
   * - search_ns
     - time from CMPEN rising to CMPEN falling
   * - leg_spread_pct
     - replica at code 1000 against its value at tt (0.9694 R_target), in %
   * - replica_ohm
     - tuned replica resistance

The whole spread (rspread) scales the kit's three poly parameters, and the
bench raises an error when the resistor corner is not one that it knows. At
rspread = 0 the kit's values are left as they are. With mismatch every sample
draws its own replica resistors as well, so kit_error_pct includes the
replica's own mismatch.

Results
-------

The figures of the string replica are in its own note. The results below
were taken on the earlier replica, a 10 kohm tdc_segment of long res_high_po
with bypassed legs in series, from schematic runs of ``signoff sim
signoff/pufloc.toml rat --corner tt,ss,ff -j 2`` with the locked mismatch samples, eight at each corner and temperature end.
Each cell gives the tuned code and kit_error_pct in %. No sample raised the
calibration failure, and interp_code equalled tuned_code in every run. Run
mm_v5, outside the project.

.. list-table::
   :header-rows: 1

   * - Point
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
   * - tt, -40 C
     - 1001 1.81
     - 1000 0.93
     - 1000 0.63
     - 1000 1.31
     - 1000 0.84
     - 1000 0.85
     - 1000 0.89
     - 1001 0.97
   * - tt, 125 C
     - 0101 0.69
     - 0101 0.76
     - 0101 0.75
     - 0101 0.27
     - 0101 0.95
     - 0101 0.67
     - 0101 0.64
     - 0101 0.17
   * - ss, -40 C
     - 0100 0.75
     - 0100 0.84
     - 0100 0.82
     - 0100 0.31
     - 0100 1.04
     - 0100 0.72
     - 0100 0.68
     - 0100 0.21
   * - ss, 125 C
     - 0001 1.65
     - 0000 1.32
     - 0000 1.38
     - 0000 1.79
     - 0000 1.25
     - 0000 1.55
     - 0000 1.54
     - 0001 0.96
   * - ff, -40 C
     - 1111 0.50
     - 1111 0.33
     - 1111 0.64
     - 1111 0.03
     - 1111 0.50
     - 1111 0.49
     - 1111 0.46
     - 1111 0.13
   * - ff, 125 C
     - 1011 0.26
     - 1011 0.04
     - 1011 0.34
     - 1011 0.27
     - 1011 0.11
     - 1011 0.14
     - 1011 0.13
     - 1011 0.49

The worst error is 1.81 % (tt, -40 C, sample 1), where code 1000 would have
given about 0.9 %. The whole spreads at tt give 0.20 % (code 1101, rspread -13)
and 1.43 % (code 0001, rspread +17), both without a flag. rat_range,
rat_spread_no_flag, rat_corners and rat_in_range are all met in that run. The
same run also takes the whole spreads to ss and ff, where rspread +17 at ss and
-13 at ff lie outside the range and raise the calibration failure, as intended.

The same command on the design as it stood after mult= was added, and before
the changes below, is run base_mm, outside the project (see the note on the tuning
error set by mismatch for its figures).

One rat run takes about 23 CPU-seconds. The two whole-spread runs at tt took
45.6 CPU-seconds together (``--corner tt --samples 0 --at temp=27 -j 1``,
run cpu_check), and the 54 runs of the command above took 21
CPU-minutes.

Not covered
-----------

- The bias start-up was simulated on the bias block alone, not with the logic's
  reset and bias count.
- No extracted layout exists for these blocks.
- The comparator's use by the duty-cycle trim was not simulated.
