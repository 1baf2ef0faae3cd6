TDC samples out of memory
=========================

In the whole sign-off run of commit 2468dd0 the machine's memory ran out while
the eight mismatch samples of the tdc bench ran side by side, and the kernel
killed three of them (samples 2, 3 and 7) about 20 minutes in. Each sample had
grown to 4.3 GB. The other five finished.

The cause is the tuning ahead of the sweep. The resistor search and every pass
of the threshold search are now one transient of about 2 us, stopped and
resumed, because the logic's d_cosim library runs only once a deck. ngspice
kept every node of the extracted core, the replica, the bias and the samplers
at every time point of that transient.

The deck now saves only the nodes that its control block reads (CMPEN,
CALFAIL, the RAT code, the line nodes D0 and D4, the tap outputs, the
flip-flop outputs and their sum, and the five clock branches). The plain run at
tt gives the same figures as before (code 1001, cell 69.2 ps).
Two mismatch samples through ``signoff sim signoff/pufloc.toml tdc --corner tt --samples 2 -j 2``
then stayed near 1.0 GB each. Sample 1 gave the figures of the whole run to the last digit (step
8.99 ps, DNL 1.92 LSB), and sample 2, one of those killed, finished with a step of 8.99 ps and a
DNL of 1.09 LSB (extracted core, code 1001).

