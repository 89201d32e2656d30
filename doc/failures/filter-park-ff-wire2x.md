# Filter park stopped at ff with doubled wire loads

In the sign-off run the lane bench at ff with every wire load doubled stopped in its characterisation: the filter's park transient (`loop_blocks.filter_deck_park`, trapezoidal, from vctrl at 0.1 V) ended with "Timestep too small" at node rst_mid on the reset edge at 1 ns. The same deck ran at tt, ss and ff with single wire loads.

A park run that stops that way now runs again with Gear (`loop_blocks.park`), which finished the failing deck and gave filter_park 0.371 V and filter_park_tau 20.4 ns there (transistors). Runs that passed before are not touched, so their figures stand.
