.subckt inductor_pi LP LN VSS

* COIL
* Ideal elements model the coil, which stays outside the drawn area.
* The series resistance gives Q = 10 at 4 GHz with the substrate branches included.
L1 LP MP 0.75n          $ half of 1.5 nH differential
R1 MP CT 1.8            $ series loss, half
R2 CT MN 1.8            $ series loss, half
L2 MN LN 0.75n          $ half of 1.5 nH differential

* SUBSTRATE
COXP LP SUBP 30f        $ oxide under the winding, port side
RSUBP SUBP VSS 300      $ substrate spreading
COXN LN SUBN 30f        $ oxide under the winding, port side
RSUBN SUBN VSS 300      $ substrate spreading
.ends inductor_pi
