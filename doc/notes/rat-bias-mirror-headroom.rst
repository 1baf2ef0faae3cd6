Bias mirror out of headroom with the regular pfet
=================================================

The first bias cut used sky130_fd_pr__pfet_01v8 (w=5 l=1, four units) for the
mirror that feeds REXT. A plain operating point at tt, 27 C, showed the gate
line at 0.44 V, so the mirror needed about 1.36 V of source-gate voltage for
90 uA. At 1.71 V that leaves the OTA output stage no room, and the OTA tail was
already near triode.

The long regular pfet has a threshold near 1 V in the kit's models. We moved
the mirror to pfet_01v8_lvt (w=5 l=1, eight units of 11 uA), which needs about
0.75 V, and the input pair to nfet_01v8_lvt so that the tail keeps its
headroom with 0.9 V at the inputs. The OTA load was then widened to w=2 so that
its diode sits at the same level as the gate line, which brought the static
error of V(REXT) from 1.8 mV to under 0.1 mV at tt.
