Logic
=====

The logic of the first loop holds the resistor tuning search, the TDC decode, the
proportional-integral filter and the segmented fine decode. It is synthesisable
SystemVerilog in ``rtl/``, one module a file, with two clock domains. The REF domain
runs ``rat_ctrl``. The DIV domain decodes the TDC word and runs the filter, so the loop
path has no crossing. RATDONE crosses from REF to DIV through two flops, and RSTN is
asserted asynchronously and released through two flops in each domain.

.. list-table::
   :header-rows: 1

   * - Module
     - Function
   * - ``pufloc_logic``
     - top of the logic for this step
   * - ``rat_ctrl``
     - RAT search against the replica comparator, REF domain
   * - ``tdc_decode``
     - error ``e = 2*ones(Q) - 33`` in half codes, -33 to 31
   * - ``pi_filter``
     - PI filter at the DIV rate, FINE[8:0]
   * - ``fine_decode``
     - FT[30:0] thermometer of FINE[8:4], FB[3:0] = FINE[3:0]
   * - ``bit_sync``
     - two-flop synchroniser with asynchronous clear
   * - ``pufloc_cosim``
     - packs ``pufloc_logic`` into 32-bit words for d_cosim (not synthesised)

Filter
------

The samplers capture Q on a DIV edge, and the filter's own registers take the decoded
error on the next DIV edge, so the error reaches FINE one reference cycle after the
capture. At each DIV rising edge:

- ``FINE <= clamp(round(integ + Kp*e), 0, 511)``
- ``integ <= clamp(integ + Ki*e, 0, 512)``

Both use the integrator's value before the edge. Rounding is to the nearest code, with
halves rounded up. The integrator is clamped to the code range so that it cannot wind
up while FINE is railed.

.. list-table::
   :header-rows: 1

   * - Constant
     - Value
   * - Kp
     - ``Kp0*s/64`` with ``Kp0 = 56/64 = 0.875`` fine codes per half code
   * - Ki
     - ``Ki0*(s/64)^2`` with ``Ki0 = 64/4096 = 1/64`` fine codes per half code
   * - s
     - ``gain``, or ``4*gain`` when ``acquire`` is high (Kp four times, Ki sixteen times, same damping)
   * - integrator
     - 9 integer and 24 fraction bits, so Ki down to ``2^-24`` per half code is exact
   * - gain
     - 8 bits, 64 is unity

The coefficients ``Kp0*s`` and ``Ki0*s^2`` are registered, so a change of ``gain`` or
``acquire`` takes effect one DIV edge later. While ``load`` is high the integrator and
FINE are loaded with the preset, and the preset is passed straight to the output, so
FINE is right before the first DIV edge. ``hold`` freezes both. In this step
``acquire`` and ``hold`` are tied low in ``pufloc_logic``.

At a TDC step of 7 ps and a fine step of 150 kHz the loop gain is about 0.086 fine
codes of phase per half code and cycle, so gain 64 gives ``Kp*G = 0.075`` and a
damping near 1.

RAT search
----------

After RSTN is released and ``run_rat`` is high, ``rat_ctrl`` sets RAT to 1000 and
SEARCH high, waits, and compares. The first comparison sets the direction (CMP high
means the replica is high, so the code steps down).

- Downward, the search stops when CMP turns low and keeps the code before the change.
- Upward, it stops on the first code at which CMP turns high and keeps that code.
- At 0000 with CMP still high, SEARCH is dropped and one more comparison is made.
  CALFAIL is raised only if CMP is still high.
- At 1111 with CMP still low, CALFAIL is raised.

SEARCH falls and RATDONE rises when the search ends, CALFAIL or not. With the search
leg in (1.27 % of nominal, half a code step), the kept code is within that leg of the
target, times the resistor's own spread (1.46 % at +15 %).

CMP passes two flops, and each comparison is made 6 REF cycles after the RAT or SEARCH
change. The first flop samples CMP on the fourth REF rising edge after the change, so
the comparator's decision on the third rising edge is the last one that counts, and
the replica has about 23 ns to settle. A search takes 6 REF cycles a code, at most
about 0.5 us. With ``run_rat`` low, RAT stays at its preset and RATDONE rises two REF
edges after RSTN.

logic_cosim
-----------

``benches/logic_cosim.sp`` wraps the d_cosim instance of the Verilated logic and its
bridges::

    .subckt logic_cosim REF DIV RSTN CMP Q0 ... Q31 BAND0 ... BAND5 FT0 ... FT30 FB0 ... FB3
    + RAT0 ... RAT3 SEARCH CALFAIL RATDONE VDD VSS
    + band_preset=32 fine_preset=256 gain=64 rat_preset=8 run_rat=1

The library is built by ``make cosim`` into ``build/cosim/pufloc_cosim.so`` and named
through ``$ROOT``. A deck must define ``.param vdd``.

.. list-table::
   :header-rows: 1

   * - Item
     - Setting
   * - input bridges
     - adc_bridge, threshold ``vdd/2``, 10 ps delay
   * - preset levels
     - one 0 or 1 V source a bit, through adc_bridge at 0.5 V
   * - d_cosim
     - 100 ps output delay (register clock to output)
   * - output bridges
     - dac_bridge, 0 to ``vdd``, 30 ps edges, ideal drive
   * - loads on REF and DIV
     - 10 fF each (clock tree root and wire)
   * - loads on RSTN, CMP and Q
     - 3 fF each (flop pin and wire)
   * - probes
     - ``xNAME.fine0`` to ``xNAME.fine8``, FINE in binary, 0 to ``vdd``

While RSTN is low, BAND, FINE and RAT show their presets, and SEARCH, CALFAIL and
RATDONE are low. The filter starts on the third DIV rising edge after RATDONE rises.
BAND follows ``band_preset`` throughout.

Note the following when using the wrapper:

- Only one ``logic_cosim`` may be placed in a deck. The Verilator shim keeps the
  previous outputs in static storage, which every instance of the library shares.
- All outputs are 0 for the first 100 ps of a run, until the first step of the logic
  reaches the bridges.
- The shim reads only 32 bits of a port, so the logic is packed into two input and
  two output words.

The order of the nodes in the d_cosim line is the order below. The shim maps element
0 to bit 31 of the first port that Verilator lists, and Verilator lists ports of
equal width in declaration order. The port names ``in_word0``, ``in_word1``,
``out_word0`` and ``out_word1`` also sort in that order.

.. list-table::
   :header-rows: 1

   * - Input elements
     - Signals
   * - 0 to 3
     - REF, DIV, RSTN, CMP
   * - 4 to 35
     - Q0 to Q31
   * - 36 to 41
     - band_preset bits 0 to 5
   * - 42 to 50
     - fine_preset bits 0 to 8
   * - 51 to 58
     - gain bits 0 to 7
   * - 59 to 62
     - rat_preset bits 0 to 3
   * - 63
     - run_rat

.. list-table::
   :header-rows: 1

   * - Output elements
     - Signals
   * - 0 to 5
     - BAND0 to BAND5
   * - 6 to 36
     - FT0 to FT30
   * - 37 to 40
     - FB0 to FB3
   * - 41 to 44
     - RAT0 to RAT3
   * - 45 to 47
     - SEARCH, CALFAIL, RATDONE
   * - 48 to 56
     - FINE bits 0 to 8 (probes)
   * - 57 to 63
     - unused, always 0

Build and tests
---------------

.. list-table::
   :header-rows: 1

   * - Command
     - What it does
   * - ``make cosim``
     - builds ``build/cosim/pufloc_cosim.so`` with ngspice's vlnggen, and copies the
       generated ``inputs.h`` and ``outputs.h`` beside it
   * - ``make test-rtl``
     - Verilator lint with ``-Wall``, then every ``tests/rtl/tb_*.sv`` in Icarus
   * - ``make test-python``
     - includes ``tests/test_cosim.py``, which needs ``make cosim`` first

The Icarus benches each print PASS or FAIL.

- ``tb_tdc_decode``: every count of ones with random words, and both ends.
- ``tb_fine_decode``: every code.
- ``tb_pi_filter``: a real-valued model over steps, random errors, gains, acquire,
  hold and load, clamps at both ends without wind-up, and a gain of 4 whose
  integration needs the fraction bits.
- ``tb_rat_ctrl``: spreads from -22 % to +25 % against a comparator that decides on
  the third REF edge after a change, the resistor 20 % low and 25 % high, the last
  comparison at 0000, and a restart.
- ``tb_pufloc_logic``: presets during reset and after an asynchronous reset in a run,
  no unknown output at any REF cycle, the search result, the filter against the model
  from its first update, ``run_rat`` low, and the resistor 20 % low.

``tests/test_cosim.py`` checks the generated port order against the expected
``inputs.h`` and ``outputs.h``, then runs ``tests/cases/logic_cosim_check.sp`` through
ngspice in four cases, each with its own presets. Every preset bit has a distinct
pattern over the cases, so a stuck or swapped bit fails at least one case. The checks
are: presets during reset, BAND, FT and FB against the FINE probes at every DIV cycle,
FINE over its whole range, FINE against an exact model of the filter from its first
update, a RAT search against a B-source replica and comparator that ends within half
a step, and CALFAIL with the resistor 20 % low.

Band control, when built
------------------------

Band control is not built in this step. Two rules from the review bind it:

- The binary band search must lengthen each window until its count of divider edges
  differs from the expected count by two, or until the window reaches 250 reference
  cycles. A fixed short early window (8 cycles) cannot tell BAND = 32 at 3.96 GHz from
  4.000 GHz and can keep the wrong half for good. The search then takes about 9 us and
  lock about 17 us.
- BAND must be retimed in flip-flops placed beside the coarse bank, with the skew
  between bits bounded (switch turn-on and turn-off included), because a 200 ps skew of
  the MSB at the 31 to 32 carry moves the phase by about 25 ps. The 31 to 32 hop is to
  be simulated on the transistor DCO and its phase jump added to the model.
