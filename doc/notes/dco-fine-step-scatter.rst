Fine steps scattered by the period measurement
==============================================

The first bench timed each fine code over five tank periods, 1.2 ns after the
code change, with linear interpolation of the zero crossings of v(LP) - v(LN).
The steps scattered by 20 to 50 kHz rms around their mean, so
fine_step_max_khz read 234 kHz at ff and 125 C against a mean step of about
90 kHz, and two minimum steps came out negative.

We held code 255 in band 38 at ff and 125 C for 40 ns in a scratch run and
timed every period. With no code change at all, five-period windows read 23 kHz
rms and up to 35 kHz off. The period of single cycles followed a pattern of
+-17 fs that repeated every ten cycles, so the error depends on where a window
starts and not on the code. Two things made it:

- Linear interpolation of the tank voltage between points 5 ps apart. The
  voltage is far from a sine at this swing, and the crossing error depends on
  where the crossing falls between two points. A cubic fit through four points
  cut the scatter of single periods from 11 fs to 0.8 fs in a run with
  uniform steps.
- Steps cut by the step control at the buffer and divider edges. Trapezoidal
  integration shifts the phase by an amount that depends on the step, so
  unequal steps added about 4 fs a cycle.

Settling was a smaller effect. A run at 2.5 ps that changed the code every
8 ns showed a change of one or a few LSB reading 2 to 4 kHz off over the first
12 periods from 1 ns after the change, and a jump of about 240 LSB reading 30 to
35 kHz off from 1 ns and 5 to 10 kHz from 2 ns. These scratch runs still used
the 9 kohm stand-in for the bias block.

The bench now times five periods between two rising zero crossings of the coil
current, which is close to a sine, and places each crossing by inverse cubic
interpolation through the four points around it. It also sets trtol=50 so that
every step is the 5 ps maximum. On the held-code run this scatters single
periods by 0.1 fs, and five-period windows by 0.4 kHz rms (1.3 kHz at most).
Fitting a line to 13 linearly placed crossings over 12 periods reached 1.5 kHz
rms as well, but it needed more than twice the window and took the bench to
16 minutes a point. Each code now waits 1.5 ns, because the settling above is
then the larger error.

The step from 15 to 16 is read four times in each run, and the spread of those
readings is printed as step_noise_khz. Note that trtol=50 lowers the tank
frequency by about 0.01 % against a run with the default step control, so codes
for 4.000 GHz hold only for runs with the same options.
