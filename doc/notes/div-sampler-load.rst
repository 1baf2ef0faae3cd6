Whole sampler as DIV load made the bench too slow
=================================================

Once tdc_sampler.sp existed the div bench loaded DIV with an instance of it,
with the tap inputs held low. One run at tt then took over ten minutes, and
the toggle-rate search had reached 4.5 GHz when it was stopped, against about
80 s for the whole run before.

The sampler adds 32 flip-flops and their tap buffers to a deck of about 120
transistors, and every short run of the search pays for them. DIV sees only
the sampler's entry inverter, so the bench now holds a copy of that clock
entry (inv_4, its 12 fF trunk, the four branch inv_4 and the 5 fF input
route). A change of the sampler's entry must be copied into the bench.
