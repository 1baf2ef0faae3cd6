Logic
=====

The logic is synthesisable SystemVerilog in ``rtl/``, one module a file, with every
register reset. It runs in two clock domains. The REF domain holds the sequencer, the
resistor tuning search, the band search windows and the registers. The DIV domain
decodes the TDC word and runs the filter, the gain measurement, the band hop, the
band-step learning and the lock detector, so the loop path has no crossing. RSTN is
asserted asynchronously and released through two flops in each domain.

.. list-table::
   :header-rows: 1

   * - Module
     - Function
   * - ``pufloc_logic``
     - top, ports below
   * - ``sequencer``
     - start-up sequence and the periodic tuning rerun, REF domain
   * - ``rat_ctrl``
     - tuning search on the replica code, copied to the interpolator code at the end
   * - ``dcc_trim``
     - duty trim: successive approximation of DCC[4:0], then one-step tracking, REF domain
   * - ``band_ctrl``
     - band search by counting DIV edges in REF windows (REF), band register, hops and
       band-step learning (DIV)
   * - ``gain_cal``
     - loop gain measurement and the gain word, DIV domain
   * - ``pi_filter``
     - PI filter, FINE[8:0] and the next FINE
   * - ``lock_detect``
     - LOCK and sticky LOL, DIV domain
   * - ``regs``
     - 16 registers of 8 bits on the REF-domain bus
   * - ``tdc_decode``
     - ones in the Q word and the error ``e = 2*ones - 33`` in half codes
   * - ``fine_decode``
     - FT[30:0] thermometer of FINE[8:4], FB[3:0] = FINE[3:0]
   * - ``bit_sync``, ``gray_sync``
     - two-flop synchroniser, Gray-code crossing of a counting word
   * - ``pufloc_cosim``
     - d_cosim wrapper with a small bus master (testbench only, not synthesised)

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``ref_clk``, ``div_clk``
     - in
     - reference and divider clocks
   * - ``rst_n``
     - in
     - reset, asserted low asynchronously, released per domain
   * - ``cmp``
     - in
     - replica comparator, 1 when the replica is above the REXT pin
   * - ``dcc_cmp``
     - in
     - duty comparator, 1 when the output clock's mean is above half the supply
   * - ``q[31:0]``
     - in
     - sampler outputs, captured on the previous DIV edge
   * - ``q_ref``
     - in
     - REF sampled on the same DIV edge as ``q``. While it is low the word is read as empty
       (``e = -33``), because the line still clears for up to 4 ns after REF falls
   * - ``reg_addr[3:0]``, ``reg_wdata[7:0]``, ``reg_we``
     - in
     - register bus, written on a REF rising edge with ``reg_we`` high
   * - ``reg_rdata[7:0]``
     - out
     - read data, follows ``reg_addr`` within the cycle
   * - ``band[5:0]``
     - out
     - coarse band, DIV flops
   * - ``fine[8:0]``, ``ft[30:0]``, ``fb[3:0]``
     - out
     - fine code and its segmented decode, DIV flops
   * - ``rat[3:0]``, ``replica[3:0]``
     - out
     - interpolator code and replica code
   * - ``search``
     - out
     - half-step search leg of the replica
   * - ``cmp_en``
     - out
     - comparator clock enable, high while a search runs, its last comparison included
   * - ``lock``, ``lol``, ``cal_fail``
     - out
     - status, REF flops
   * - ``dcc[4:0]``
     - out
     - skew stage code, REF flops, 16 at reset
   * - ``dcc_cmp_en``
     - out
     - duty comparator clock enable, high from the start of a trim while it searches or tracks
   * - ``running``
     - out
     - probe, the DIV datapath is released

Crossings
---------

- REF to DIV, levels: the datapath hold, acquisition, gain measurement, tracking, the
  HOLD and HOP bits. Each comes straight from a flop and passes two flops. Where two of
  them change on the same REF edge, either order of arrival is harmless. Acquisition,
  for one, is selected four cycles before the hold is released.
- REF to DIV, learning: a two-bit phase in Gray code (00, 01, 11, 10), one flop pair a
  bit, so a change is never read half done.
- REF to DIV, words: BAND, FINE, GAIN, STEP_UP and STEP_DOWN are copied into REF load
  registers only while the datapath is held, and the DIV domain loads them on every
  edge while it is held. The sequencer keeps them still for four REF cycles before it
  lets go.
- LOL clear: a toggle that passes two flops.
- DIV to REF: a free-running count of DIV edges and the band cross in Gray code
  through two flops. LOCK, LOL and the two done flags of the gain measurement and the
  learning pass two flops each.
- DIV to REF, results: the gain word and the learnt steps are read by the REF domain
  only after their done flag has crossed, when they no longer change.

Note that a band search step can be loaded half written for one DIV cycle, because the
search word changes while the datapath is held. The search waits 10 REF cycles after
each change before it counts, which covers it.

Sequence
--------

RUN resets to 1, so the sequence starts by itself on the third REF edge after RSTN
rises. It also restarts when RUN is written from 0 to 1 or FORCE from 0 to 1. RUN low
holds the datapath in IDLE.

.. list-table::
   :header-rows: 1

   * - State
     - Code
     - Length (REF cycles)
     - Action
   * - BIAS
     - 1
     - 128
     - bias settle, datapath held
   * - RAT
     - 2
     - 6 a comparison, at most 62
     - tuning search, CMPEN high
   * - BAND
     - 3
     - 6 windows of 10 + 2 to 250, about 1100
     - band search at FINE 208
   * - RELEASE
     - 4
     - 4
     - the search band is loaded, acquisition gains selected
   * - ACQUIRE
     - 5
     - 375
     - filter at Kp x4, Ki x16 from FINE 208
   * - MEASURE
     - 6
     - until done, 50 to 150
     - gain measurement, the gain word is copied to GAIN
   * - LEARN_AWAY, LEARN_BACK
     - 7, 8
     - 187 each
     - a hop away from the nearer end of FINE, then back
   * - LEARN_END
     - 9
     - 9
     - the learnt steps are copied to STEP_UP and STEP_DOWN
   * - TRACK, LOCKED
     - 10, 11
     - 64 to LOCK
     - tracking gains, hops and lock detection, LOCKED while LOCK is high
   * - LOAD
     - 12
     - 4
     - FORCE: words from the registers, then TRACK
   * - HALT
     - 13
     - until a restart
     - no divider edges, datapath held, CMPEN low

LEARN_END leaves on the first cycle with ``elapsed >= 8`` and the learning's done
flag crossed. The flag crosses within 3 cycles, so the state lasts exactly 9 cycles.
MEASURE gives up after 2000 cycles and LEARN_END after 64, which only happens without
divider edges. In tracking a tuning rerun starts every 2^17 REF cycles unless FORCE is
set or RERUN is clear.

A divider that stops is flagged when the crossed edge count stays still for 16 REF
cycles in any state from BAND on. The slowest legal divider gives about 0.9 edges a
cycle. NO_DIV is set, LOCK falls, and the sequence halts with the datapath held until
a restart.

FORCE is for bring-up. BAND, FINE, GAIN, STEP_UP and STEP_DOWN come from their
registers, RAT keeps its written code, and the sequence goes to TRACK through LOAD. The
loop starts at tracking gains, so it must start near its phase. From a random phase
it can slip cycles for several microseconds (see the design note on the forced start).

In ``tb_pufloc_logic``, with BAND 32 at 3.96 GHz, 16 MHz bands, 150 kHz fine steps and
a 7 ps TDC step, LOCK rose 16.69 us after RSTN. The longest cold start adds up from the
longest cases of each state:

- 2.5 cycles from RSTN to BIAS, 128 in BIAS and at most 62 in RAT
- 1198 in BAND, the longest search over 60 DCO cases in ``tb_band_ctrl``
- 4 in RELEASE, 375 in ACQUIRE and 150 in MEASURE at the slowest gain measurement
  (11 ps and 115 kHz in ``tb_pufloc_logic``)
- 187 in each learning hop and 9 in LEARN_END
- 67 from TRACK to LOCK, as in ``tb_pufloc_logic``

This comes to 2369.5 REF cycles, or 18.96 us. These are behavioural runs of the logic,
not the model's ``lock_time``.

Band search
-----------

The search is a binary search of BAND from 32 with FINE held at 208, which puts
4.000 GHz near the middle of FINE once the loop locks. Each trial bit sets the band and
waits 10 REF cycles. The window then counts DIV edges, one a REF cycle at the target,
and stops as soon as the count differs from the window length by two or the window
reaches 250 cycles. A difference of two cannot come from the phases of the two clocks,
so an early stop always has the right sign. A count above the window clears the trial
bit, and a count equal to it or below keeps it.

The last window resolves 16 MHz. With bands at least that wide the kept band is the
nearest or one off it, which leaves the lock code between 101 and 445 at 130 fine codes
a band. Bands narrower than the window can leave it two off. At ff, with 11.4 MHz bands,
the search can keep the second band above the last one below 4.000 GHz, and the
acquired code can then fall to about 38, that is FINE 208 less 16 MHz in fine steps.
The loop still locks, because the learning hop goes down and tracking hops from the
low threshold.

With BAND 32 at 3.96 GHz the first window runs to 166 cycles and the search ends at
BAND 35 after 1091 cycles. A fixed window of 8 to 128 cycles cannot tell that band from
the target (design review R1).

Filter
------

The samplers capture Q on a DIV edge, and the filter takes the decoded error on the
next DIV edge, so the error reaches FINE one reference cycle after the capture. At each
DIV rising edge, with every right-hand side taken before the edge:

- ``base = integ + shift``, where ``shift`` is the pre-correction of a band hop and 0 otherwise
- ``FINE <= clamp(floor(base + Kp*e + 1/2), 0, 511)``
- ``integ <= clamp(base + Ki*e, 0, 512 - 2^-18)``

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Kp
     - ``KP0*g/2^12`` fine codes per half code, ``KP0 = 43``
   * - Ki
     - ``KI0*g/2^18`` fine codes per half code, ``KI0 = 28``
   * - g
     - gain word, 8 bits, 64 is unity
   * - acquisition
     - Kp x4 and Ki x16, in ACQUIRE and for 256 updates after a hop
   * - integrator
     - 9 integer and 18 fraction bits, so every Ki is exact

The gain word scales Kp and Ki alike, so normalising the loop gain moves the bandwidth
and keeps the damping. Only the acquisition boost scales Ki by the square of its factor.
At g = 64, Kp*G is 0.058 and Ki/Kp is 0.0102 at G = 0.0857 half codes a fine code
and a cycle (150 kHz and 7 ps). The products ``KP0*g`` and ``KI0*g`` are registered, so
a new gain word acts one DIV edge later. The acquisition boost acts on its own edge.

While the datapath is held the integrator and FINE load the preset. HOLD freezes both.
During the gain measurement the integrator is held and ``FINE = clamp(round(integ) +
offset, 0, 511)``, without the proportional term.

FT and FB are decoded from the next FINE (``fine_next`` of ``pi_filter``) into their own
DIV flops, so every line of the fine bank changes on the DIV edge together with FINE.
Decoded after the FINE flops, a unit crossing such as 255 to 256 would glitch the
thermometer by up to 15 units (about 36 MHz) for a moment. The codes on FT and FB are
the same on every cycle as a decode of FINE.

Gain measurement
----------------

With the loop locked, ``gain_cal`` holds the integrator and offsets FINE by D = 17
codes, which ramps the phase at ``G*D`` half codes a cycle. The ramps turn at
thresholds 4 and 27, 23 TDC codes apart, and the count starts and stops at threshold
15, the boundary between 15 and 16 ones:

#. If the word has fewer than 16 ones, FINE - D until it has 17 or more, so that the
   count starts on a crossing. From the lock phase this step is skipped.
#. FINE + D. The count starts on the first edge with 15 ones or fewer and runs to the
   first with 4 or fewer.
#. FINE - D. The count resumes on the first edge with 5 ones or more and runs to the
   first with 28 or more.
#. FINE + D. The count resumes on the first edge with 27 ones or fewer and stops on the
   first with 15 or fewer.

The first and last ramps cover thresholds 4 to 27 once between them and the middle
ramp covers them again, so the count N spans 46 codes and threshold 15 drops out. The
filter then resumes from the held integrator near its lock phase, and

``g = clamp(round(64 * N / N0), 1, 255) = clamp(round(N * 816 / 805), 1, 255)``

with ``N0 = 4 * 23 / (G0 * D) = 63.1`` cycles at the nominal ``G0 = 3/35`` half codes a
fine code and a cycle (150 kHz and 7 ps). The logic multiplies N by 17006470, which is
816/805 rounded to 24 fraction bits, adds 2^23 and drops 24 bits. This equals the
rounded quotient for every N below 1024 (``tb_gain_cal`` checks all of them). The ramps
of either sign cover 23 codes, so a residual frequency error of the held integrator
shortens those of one sign and lengthens the others, which cancels to first order.
Each step gives up after 255 cycles, and the gain word is then kept.

The ramps measure the mean TDC step over thresholds 4 to 27, not the local step at the
lock point. A sampler offset at a turning threshold changes the span by its size in
steps over 23, against 12 with the earlier ramps between thresholds 3 and 15 (see the
design note on the gain measurement span).

Each of the three ramps is quantised to a cycle, so N can be up to 3 cycles off. That
is 9 % of a count of 32 at the fast end (4.5 ps and 190 kHz) and 2 % of 130 at the slow
end (11 ps and 115 kHz), though the errors of the three ramps partly cancel.
``tb_gain_cal`` found 63 for 64.0 at 7 ps, 41 for 41.1 at 4.5 ps, 99 for 100.6 at 11 ps,
31 for 32.5 at 4.5 ps with 190 kHz steps and 132 for 131.2 at 11 ps with 115 kHz steps.
The phase reaches 1 and 30 ones at the fast end and stays clear of the TDC ends.

Band hop and learning
---------------------

In tracking with HOP set, ``band_ctrl`` hops when the rounded integrator reaches 448
(BAND + 1) or 63 (BAND - 1), and not within 256 updates of the last hop. The
integrator decides, not FINE, so that a phase transient does not hop. BAND changes on
the decision edge. FINE is pre-corrected on the next edge, by minus STEP_UP for a hop up
and plus STEP_DOWN for a hop down, because the band passes a DIV flop beside the coarse
bank and both must reach the banks on the same edge. The filter runs at acquisition
gains for the 256 updates from the pre-correction on. No hop goes past BAND 0 or 63.

The learning hop goes away from the nearer end of FINE. With the rounded integrator at
256 or above the band hops up, below 256 down, and at BAND 0 or 63 away from the rail.
The integrator code is kept before the hop, after 187 cycles, and after the hop back
and 187 more cycles. The hop away gives the step of its direction and the hop back the
other, each clamped to 0 to 255. The pre-corrections use the steps held before
learning (96 after reset).

Lock detection
--------------

``lock_detect`` runs only in tracking and is cleared otherwise.

- LOCK rises after 64 consecutive updates with ``|e| <= 2``.
- A loss is 16 consecutive updates with 0 or 32 ones, or 64 with FINE at 0 or 511.
- A loss clears LOCK and, once LOCK has been high since the last clear, sets LOL.
- LOL is sticky through restarts and is cleared only by reset or by writing 1 to its
  STATUS bit.

Tuning search
-------------

``rat_ctrl`` walks the replica code from 1000 with SEARCH high. The first comparison
sets the direction (CMP high means the replica is high, so the code steps down).

- Downward, the search stops when CMP turns low and keeps the code before the change.
- Upward, it stops on the first code at which CMP turns high and keeps that code.
- At 0000 with CMP still high, SEARCH is dropped and one more comparison is made.
  CALFAIL is raised only if CMP is still high.
- At 1111 with CMP still low, CALFAIL is raised.

The interpolator code changes once, when the search ends, to the kept code. A rerun
that fails leaves the interpolator code as it was and raises CAL_FAIL. The first search
copies the railed code on a failure. CAL_FAIL follows the result of the last search.
CMPEN is high from the start of a search through its last comparison.

The replica is compared with the REXT pin, not with VREF. The bias OTA
holds REXT at VREF with the current that IREF copies, so CMP is high when the replica
resistance is above the external resistor, and the offset of the OTA drops out.

The comparator's clock is the inverted REF gated by CMPEN, so it decides at the falling
REF edge. CMP passes two flops, and each comparison is made 6 REF cycles after the code
or SEARCH change. The decision used is therefore the one at the falling edge between
the third and fourth rising edges after the change, 3.5 REF cycles (28 ns) after it.
Less the delays of the code drivers and the clock gate, the replica has about 27 ns to
settle. In ``tb_rat_ctrl`` every search keeps the right code with the replica 27.5 ns
late, and 83 of 101 keep a wrong one at 28.5 ns.

Duty trim
---------

The duty detector has its own instance of the tuning's comparator cell, with its own
clock gate (NOT REF AND ``dcc_cmp_en``), so that a tuning rerun in lock and the
tracking trim never wait for each other and no analog selector sits on either input.

The sequencer starts the trim once, on the first entry into LOCKED after a restart, and
TRIM in the DCC register starts it again at any time. The search begins at code 16 and
sets one bit each SETTLE = 10 REF cycles, from bit 4 down. A high decision clears the
bit under test, because a higher code gives a longer high time. After bit 0 the trim
tracks: every 10 cycles the code moves one step against the decision, and it stops at 0
and 31. A decision that asks for a step past either end sets RANGE, which stays set until
the next start. The decision is read through two flops, so it was taken at least 2.5 cycles
earlier, which leaves 60 ns (three time constants of the detector) for the filter to
follow a code change. STOP holds the code and turns the comparator clock off. A code
written while the trim is idle goes straight to DCC.

A STOP or a written code marks the code as manual. The sequencer's start at the next lock
then leaves it alone, so a bring-up code survives a loss of lock and the relock. Only TRIM
clears the mark.

Registers
---------

Writes take effect on the REF rising edge with ``reg_we`` high. Unused bits and free
addresses read 0. A result of the sequence written on the same edge as a bus write
wins.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Access
     - Reset
   * - 0x0
     - CONTROL
     - 0 RUN, 1 HOLD, 2 FORCE, 3 RERUN, 4 HOP
     - read, write
     - 0x19
   * - 0x1
     - GAIN
     - 7:0 gain word, written by the gain measurement
     - read, write
     - 64
   * - 0x2
     - STATUS
     - 0 LOCK, 1 LOL, 2 CAL_FAIL, 3 NO_DIV, 7:4 state code
     - read, write 1 to bit 1 clears LOL
     - 0
   * - 0x3
     - BAND
     - 5:0 forced band, written by the band search
     - read, write
     - 32
   * - 0x4
     - FINE_LOW
     - 7:0 forced FINE[7:0]
     - read, write
     - 0
   * - 0x5
     - FINE_HIGH
     - 0 forced FINE[8]
     - read, write
     - 1
   * - 0x6
     - RAT
     - 3:0 interpolator code, 7:4 replica code
     - read, write 3:0 (sets both codes when no search runs)
     - 0x88
   * - 0x7
     - STEP_UP
     - 7:0 fine codes a hop up takes off FINE, learnt
     - read, write
     - 96
   * - 0x8
     - STEP_DOWN
     - 7:0 fine codes a hop down adds to FINE, learnt
     - read, write
     - 96
   * - 0x9
     - BAND_LIVE
     - 5:0 band in use
     - read
     - 32
   * - 0xA
     - DCC
     - write: 7 TRIM, 6 STOP, or 4:0 a code while the trim is idle; read: 7 BUSY
       (searching), 6 DONE (tracking), 5 RANGE (a decision asked past code 0 or 31), 4:0 code
     - read, write
     - 0x10
   * - 0xB to 0xF
     - free
     -
     -
     -

GAIN, BAND, FINE and the steps reach the DIV domain only while its datapath is held,
so a write in tracking takes effect at the next restart. A LOL clear shows in STATUS
about six REF cycles after the write.

logic_cosim
-----------

``benches/logic_cosim.sp`` wraps the d_cosim instance of ``pufloc_cosim`` and its
bridges::

    .subckt logic_cosim REF DIV RSTN CMP Q0 ... Q31 BAND0 ... BAND5 FT0 ... FT30 FB0 ... FB3
    + RAT0 ... RAT3 REPLICA0 ... REPLICA3 SEARCH CMPEN LOCK LOL CALFAIL VDD VSS
    + mode=0 band=32 fine=256 gain=64 rat=8

With ``mode=0`` the logic runs its own start-up sequence. With ``mode=1`` the bus master
writes BAND, FINE_LOW, FINE_HIGH, GAIN, RAT and then CONTROL = RUN | FORCE (0x05) on
the third to eighth REF rising edges after RSTN rises. Hops and reruns are therefore off
in forced mode. The datapath is released on the thirteenth REF rising edge after RSTN,
the release passes two DIV flops, and the filter takes its first update on the next DIV
edge.

In forced mode the wrapper shows the presets on BAND, FT, FB, RAT, REPLICA and the FINE
probes from the start of the run, reset included, until that first update. The logic
holds the same codes by then, so the banks see the presets throughout and never the
reset codes. The probe ``xNAME.released`` rises on the DIV edge of the first update
(in either mode) and falls with RSTN.

The library is built by ``make cosim`` into ``build/cosim/pufloc_cosim.so`` and named
through ``$ROOT``. A deck must define ``.param vdd``.

.. list-table::
   :header-rows: 1

   * - Item
     - Setting
   * - input bridges
     - adc_bridge, threshold ``vdd/2``, 10 ps delay
   * - mode and presets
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
     - ``xNAME.fine0`` to ``xNAME.fine8`` (FINE in binary) and ``xNAME.released``, 0 to ``vdd``

Note the following when using the wrapper:

- Only one ``logic_cosim`` may be placed in a deck. The Verilator shim keeps the
  previous outputs in static storage, which every instance of the library shares.
- All outputs are 0 for the first 100 ps of a run. Verilator applies the asynchronous
  reset on the first edge of each clock, so in ``mode=0`` the reset codes show from the
  first DIV edge on.
- The shim reads only 32 bits of a port, so the logic is packed into three input and
  three output words.

The order of the nodes in the d_cosim line is the order below. The shim maps element
0 to bit 31 of the first port that Verilator lists, and Verilator lists ports of
equal width in declaration order. The port names ``in_word0`` to ``in_word2`` and
``out_word0`` to ``out_word2`` also sort in that order.

.. list-table::
   :header-rows: 1

   * - Input elements
     - Signals
   * - 0 to 3
     - REF, DIV, RSTN, CMP
   * - 4 to 35
     - Q0 to Q31
   * - 36
     - mode
   * - 37 to 42
     - band bits 0 to 5
   * - 43 to 51
     - fine bits 0 to 8
   * - 52 to 59
     - gain bits 0 to 7
   * - 60 to 63
     - rat bits 0 to 3
   * - 64, 65
     - duty comparator and trim request, wired by the dcc bench only
   * - 66
     - QREF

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
   * - 45 to 48
     - REPLICA0 to REPLICA3
   * - 49 to 53
     - SEARCH, CMPEN, LOCK, LOL, CALFAIL
   * - 54 to 62
     - FINE bits 0 to 8 (probes)
   * - 63
     - released (probe)
   * - 64 to 69
     - DCC0 to DCC4, duty comparator enable

Integer twin
------------

``model/logic.py`` holds the DIV-domain logic in tracking as numba functions on an int64
state array, with the same integers as ``rtl/``.

.. list-table::
   :header-rows: 1

   * - Call
     - Use
   * - ``new_state(band, fine, gain, step_up, step_down)``
     - tracking state as the datapath leaves a hold
   * - ``div_cycle(state, ones)``
     - one DIV edge, ``ones`` counted in the Q word at the pins
   * - ``clear_lol(state)``
     - a LOL clear request, taken on the next edge
   * - ``state[FINE]``, ``state[BAND]``, ``state[LOCK]``, ``state[LOL]``, ``state[ACQUIRE]``
     - outputs after the edge, ``ACQUIRE`` being the boost for the next edge
   * - ``state[HOP_ENABLE]``, ``state[TRACKING]``, ``state[ACQUIRING]``
     - the HOP bit, tracking, and the sequencer's acquisition gains

The twin's BAND is the logic's output. The bank takes it one DIV edge later, as the
pre-correction of FINE does.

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
     - includes ``tests/test_cosim.py``, which needs ``make cosim`` first, and
       ``tests/logic/test_twin.py``

Every Icarus bench prints PASS or FAIL.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it checks
   * - ``tb_pufloc_logic``
     - The whole logic closed around a behavioural DCO, divider, TDC and replica. A cold
       start reaches LOCK within 20 us with the tuned code, band, gain word and steps
       checked. A DCO ramp hops the band, each hop with its phase error. Then a failed
       and a good rerun in lock, LOL after a phase step (sticky, cleared by a write),
       NO_DIV and HALT, a forced start, CALFAIL with the resistor 20 % low, the gain word
       at 4.5 and 11 ps and at the fastest and slowest measurement (4.5 ps with 190 kHz,
       11 ps with 115 kHz), and an asynchronous reset in every state from BIAS to LOCKED.
       No output may be unknown at any REF cycle, FT and FB must decode FINE after every
       DIV edge, and LEARN_END must last 9 cycles.
   * - ``tb_sequencer``
     - state lengths (LEARN_END 9), every control level in every state, one copy of
       each result, reruns every 2^RERUN_BITS cycles and none when disabled or forced, NO_DIV
       only from BAND on, FORCE, both time-outs, a reset in every state
   * - ``tb_band_ctrl``
     - the search against a DCO model with BAND 32 at 3.96 and 4.05 GHz and over 60
       cases from 3.62 to 4.40 GHz with 14 to 19 MHz bands, window lengths, NO_DIV,
       hops at both thresholds with their pre-correction and 256-update boost, the band
       rails, learning near either end of FINE and at BAND 0 and 63
   * - ``tb_gain_cal``
     - the gain word with the filter and a sampled phase model at TDC steps of 4.5, 7
       and 11 ps and fine steps of 115 to 190 kHz, a held integrator half a code off,
       a DCO without gain, and the arithmetic for every count below 1024
   * - ``tb_pi_filter``
     - A real-valued model over random errors, gains and modes, with the next FINE
       checked before each edge. One cycle of error at
       gain words 64 and 128 must double the integrator step and the proportional term,
       and acquisition must multiply them by 16 and 4. Clamps without wind-up.
   * - ``tb_rat_ctrl``
     - spreads from -22 % to +25 % with the interpolator code still until the end,
       failures at both rails, the last comparison at 0000, reruns that fail and pass,
       a restart, a disable and bus writes. Then the sweep again with a comparator that
       decides at the falling REF edge and a replica 27.5 ns late (every code right) and
       28.5 ns late (some code wrong).
   * - ``tb_fine_outputs``
     - The whole logic in forced mode with random words and ramps into both FINE rails,
       HOLD and a restart. FT and FB must decode FINE after every DIV edge and move only
       on DIV edges. At each unit crossing the FINE flops are forced through the codes a
       skewed switch would pass, bit by bit from either end, and FT and FB must not move.
       Every unit boundary must be crossed both ways.
   * - ``tb_lock_detect``
     - LOCK after 64 updates, losses at the TDC ends and at the FINE rails, arming,
       LOL through a clear, and a model over random sequences
   * - ``tb_regs``
     - reset values, every field, free addresses, STATUS, the strobes and results that
       win over a bus write
   * - ``tb_tdc_decode``, ``tb_fine_decode``, ``tb_bit_sync``, ``tb_gray_sync``
     - every count of ones, every code, reset levels and latency, the Gray crossing
       between unrelated clocks

``tests/test_cosim.py`` checks the generated port order, then runs
``tests/cases/logic_cosim_check.sp`` through ngspice in six cases. Four are forced with
their own presets, every preset bit having a distinct pattern over them, and two are
cold starts with presets that must be ignored. The checks are: the reset state, the
presets shown until the first update, the codes written by the bus master and kept by
the logic after it, BAND, FT and FB against the FINE probes at
every DIV cycle, FINE over its whole range, FINE against an exact rational model of the
filter from its first update, LOCK rising within three REF cycles of the 64th update
in the window, the 128-cycle bias settle, a tuning search against a B-source replica
and comparator on the replica code with the interpolator code moving once at the end,
CMPEN covering the last comparison, and CALFAIL with the resistor 20 % low.

``tests/logic/test_twin.py`` runs ``tests/logic/twin_bench.py`` under cocotb in Icarus.
It starts the logic in FORCE mode, closes it around a sampled DCO and TDC with ramps
that hop the band up and down, a phase step, random words and FINE railed with hops
off, and compares FINE, BAND, LOCK, LOL, the acquisition boost and the integrator with
the twin at every DIV edge for 50,000 cycles.

Results
-------

Every bench above passed in the run that landed with this document. The figures come
from the behavioural benches of the logic, not from the model or a transistor run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Case
     - Result
   * - ``tb_pufloc_logic``
     - cold start, BAND 32 at 3.96 GHz, 7 ps
     - LOCK at 16.69 us, BAND 35, FINE 203, gain word 64, steps 106 and 106 (106.7 set),
       MEASURE 83 cycles
   * - ``tb_pufloc_logic``
     - cold start at 4.5 and 11 ps
     - gain words 42 and 100 (41.1 and 100.6 expected), LOCK at 16.48 and 16.97 us
   * - ``tb_pufloc_logic``
     - cold start at 4.5 ps with 190 kHz and 11 ps with 115 kHz
     - gain words 32 and 132 (32.5 and 131.2 expected), MEASURE 50 and 150 cycles, LOCK
       at 16.48 and 17.28 us
   * - ``tb_pufloc_logic``
     - DCO ramp of 0.4 MHz a microsecond
     - four hops, peak phase error 7.7 to 7.8 ps
   * - ``tb_band_ctrl``
     - 60 DCO cases
     - every search leaves 4.000 GHz inside FINE, longest 1198 REF cycles
   * - ``tb_pi_filter``
     - one cycle of e = 7
     - integrator steps 12544, 25088 and 200704, proportional terms 1232896, 2465792
       and 4931584 (2^-18 codes) at g = 64, 128 and 64 in acquisition
   * - ``tests/logic/test_twin.py``
     - 50,000 DIV edges
     - no difference, with 11 hops, LOCK, LOL, boosts and both FINE rails
   * - ``tb_rat_ctrl``
     - replica 27.5 and 28.5 ns late, 101 spreads each
     - every code right at 27.5 ns, 83 wrong at 28.5 ns
   * - ``tb_fine_outputs``
     - 8182 DIV edges
     - 1884 unit crossings walked bit by bit with FT and FB still, 554 from 255 to 256

