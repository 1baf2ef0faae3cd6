TDC tap buffers and mismatch
============================

Every tap of the interpolating strings drives its own two-inverter buffer
(tdc_tap) inside the drawn core, and a kit flip-flop in tdc_sampler samples the
buffer output S on the DIV rising edge. The time at which a tap reads 1 is the
sum of three parts: the trip of the first inverter on the tap's ramp, the delay
of the second inverter, and the setup of the flip-flop. Mismatch in any of them
moves that tap's code edge. With minimum buffers the eight mismatch samples of
the tdc bench gave a code-density DNL of 1.04 to 2.10 LSB at tt (design note
"TDC DNL with mismatch").

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Stage
     - Device
     - W, um
     - L, um
     - Reason
   * - First
     - nfet_01v8
     - 2
     - 0.3
     - 0.6 um² of gate for a small threshold spread
   * - First
     - pfet_01v8
     - 1
     - 0.3
     - weak pull-up, sets the trip at 0.71 V
   * - Second
     - nfet_01v8
     - 1.3
     - 0.15
     - twice a kit inv_1, for a sharp edge at the flip-flop
   * - Second
     - pfet_01v8
     - 2
     - 0.15
     - twice a kit inv_1

The first stage trips at 0.71 V (DC, tt), against 0.78 V for the minimum
buffer, which keeps it on the straight lower part of the ramps. The second
stage uses the standard-Vt pfet, which is stronger than the hvt pfet of the
kit inverter at the same width. Every device is a single instance, so no m=
or mult= is needed.

Where the spread comes from
---------------------------

We measured the spread in a scratch deck that was not kept in the repository.
It holds 32 copies of one tap chain (buffer, 3 or 5 fF of S route, dfxtp_1),
each fed through 50 ohm by the same ramp, and clocked by an inv_4 entry
inverter and four branches of eight flip-flops as in the sampler. The ramp is
the waveform of tap P12 of the earlier core at tt without mismatch, one of the
slowest taps at 8.5 mV/ps near 0.77 V. A bisection of each copy's data delay,
nine steps over 120 or 160 ps, finds the delay at which its flip-flop just
reads 1. The kit draws a threshold offset for each device, scaled by
1/sqrt(l·w·mult), so a device is taken out of the draw by giving it a very
large mult in the scratch deck, which changes nothing else in its model. All
figures are schematic, tt, seed 1 and the P12 ramp unless the run says
otherwise.

The stage columns give the rms spread of each inverter's delay (P at 0.77 V to
T at 0.9 V, then T to S at 0.9 V). The last column is the rms spread of the
decision delay over the 32 copies.

.. list-table::
   :header-rows: 1

   * - Run
     - Mismatch in
     - First stage, ps
     - Second stage, ps
     - Decision, ps
   * - Minimum buffer, kit inv_1, inv_4 branches
     - every device
     - 2.05
     - 1.15
     - 5.28
   * - Same
     - flip-flops only
     -
     -
     - 5.83
   * - Same with inv_8 branches
     - flip-flops only
     -
     -
     - 5.30
   * - Same with a second stage four times inv_1
     - flip-flops only
     -
     -
     - 4.65
   * - Chosen buffer, inv_8 branches
     - every device
     - 0.70
     - 0.36
     - 4.43
   * - Chosen buffer, ramp of tap P8, seed 2
     - every device
     - 0.62
     - 0.46
     - 5.88
   * - Chosen buffer
     - input inverter of the flip-flops
     -
     -
     - 3.07
   * - Chosen buffer
     - master latch of the flip-flops
     -
     -
     - 0.90
   * - Larger buffer (3/0.3 and 1.5/0.3, then 2 and 3 um)
     - every device
     - 0.53
     - 0.25
     - 4.10

We draw these conclusions:

- The minimum buffer spread the tap times by 2.6 ps rms, mostly in its first
  stage. The chosen buffer cuts this to 0.7 ps, about 0.1 LSB.
- The flip-flop is the largest part, 4.4 to 6.0 ps rms on its own. Its input
  inverter, two 0.42 um devices, gives 3.1 ps and its master latch 0.9 ps. By
  difference, the internal clock inverters and the rest give about 3 ps.
- dfxtp_2 and dfxtp_4 contain the same latches as dfxtp_1 and differ only in
  the output inverter, so a larger kit flip-flop does not help. A faster clock
  edge and a sharper S edge each removed about a tenth of the flip-flop spread.
- The larger buffer gains only 0.2 ps on the chosen one at 1.5 times its load,
  so we did not take it.

The numerical noise of the bisection was not measured.

Cost
----

.. list-table::
   :header-rows: 1

   * - Quantity
     - Minimum buffer
     - Chosen buffer
   * - Load on the string tap (charge from 0 to 1.8 V over 1.8 V)
     - 2.0 fF
     - 6.6 fF
   * - Buffer energy a REF cycle, 100 ps ramps
     - 35.8 fJ
     - 52.6 fJ
   * - 32 buffers at 125 MHz
     - 143 uW
     - 210 uW

The added load slows the line. In the earlier core at tt without mismatch, the
string taps crossed 0.9 V over 205.5 ps from tap 0 to tap 31, and over 230.1 ps
(12 % more) with 4.6 fF added to every tap. The plain tdc run with the chosen buffers gave a step of 6.98 ps at tt on
the schematic. The tap widths of the strings were tuned with the minimum
buffer and should be tuned again for the new load and trip point.

Sampler clock
-------------

.. list-table::
   :header-rows: 1

   * - Net
     - Taps
     - Driver
     - Estimated wire
   * - CK0
     - 0 to 3
     - inv_4
     - 5 fF
   * - CK1
     - 4 to 11
     - inv_8
     - 10 fF
   * - CK2
     - 12 to 19
     - inv_8
     - 10 fF
   * - CK3
     - 20 to 27
     - inv_8
     - 10 fF
   * - CK4
     - 28 to 31
     - inv_4
     - 5 fF

Taps 15 and 16, which decide near lock, share CK2, so no skew between branches
enters the codes around lock. The end branches carry half the flip-flops on
half the drive, so every branch is a scaled copy of the others and the branches
switch together without mismatch. With mismatch, three seeds gave 1.3 to 1.6 ps
between the earliest and the latest branch. The entry inverter is still an
inv_4, so DIV sees the same load as before. The delay from DIV to the flip-flop
clocks grew from 154 to 173 ps and the 20 to 80 % rise at the flip-flops fell
from 65 to 47 ps. The sampler takes 1.77 pJ a DIV cycle with S held low,
against 1.63 pJ before, or 18 uW more at 125 MHz.

DNL with mismatch
-----------------

We ran the fixed-seed mismatch samples of the tdc bench once at tt with the
chosen buffers and the five-branch sampler, ``signoff sim signoff/pufloc.toml
tdc --corner tt --samples 8 -j 2 --schematic``. The run used the schematics, so
that its result did not depend on the state of the drawn core's extraction. All
eight samples finished. The kit draws its offsets in netlist order, and the
netlist changed, so these samples are not the same dies as those of the design
note "TDC DNL with mismatch".

.. list-table::
   :header-rows: 1

   * - Sample
     - step_ps
     - dnl_max_lsb
     - Worst code
     - tap_dnl_lsb
     - Its worst code
     - Non-monotonic flip-flops
   * - 1
     - 6.86
     - 1.92
     - 21
     - 0.26
     - 13
     - 0
   * - 2
     - 7.30
     - 1.91
     - 5
     - 0.48
     - 28
     - 4
   * - 3
     - 7.06
     - 2.19
     - 22
     - 0.47
     - 15
     - 2
   * - 4
     - 7.22
     - 1.60
     - 3
     - 0.39
     - 13
     - 2
   * - 5
     - 7.54
     - 1.82
     - 1
     - 0.27
     - 19
     - 1
   * - 6
     - 6.86
     - 2.28
     - 21
     - 0.41
     - 1
     - 0
   * - 7
     - 7.06
     - 2.19
     - 2
     - 0.45
     - 14
     - 1
   * - 8
     - 6.93
     - 1.88
     - 14
     - 0.45
     - 10
     - 11

The DNL of the tap times at the sampler inputs fell from 0.97 to 1.36 LSB with
the minimum buffers to 0.26 to 0.48 LSB, in line with the 0.7 ps rms of the scratch deck.
The code-density DNL stayed at 1.60 to 2.28 LSB, so the flip-flops now set
it. A spread of 4.4 to 6.0 ps rms, 0.65 to 0.85 LSB, at every tap is enough to
give the largest of 32 code widths an error near 2 LSB. The stretch limit of
0.5 LSB needs a sampler whose own spread is near 1 ps rms. The bench also
reported flip-flops that read 1, 0 and 1 again at three adjacent points of its
1.25 ps grid, which we take as numerical noise at the decision, and counted
them as read.

Open points
-----------

- A sampler with a smaller offset in time. A flip-flop of kit devices with its
  input inverter and clock inverters four times wider would, by the kit's
  area law, halve their share and leave about 2.3 ps for the flip-flop. A sense amplifier that compares the sharp
  S edge with half the supply would turn an offset of a few millivolts into a
  fraction of a picosecond. Neither was tried.
- The string widths were tuned with the minimum buffer, so the strings must be
  tuned again for the 6.6 fF load and the 0.71 V trip point.
- These figures are from the schematic. The extracted core adds its own wire
  loads to the taps.
