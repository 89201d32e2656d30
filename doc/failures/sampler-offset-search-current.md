# Sampler offset: the search current lost its scale in the committed deck

When we moved the sampler offset bench into `benches/decks/sampler_offset.sp`, the first runs at tt failed on every die with "the search did not bracket the offset". The level at the sampler's input never moved, although the step and gate sources were right. The first version also started from an operating point with every supply at zero, and that operating point failed gmin stepping and settled after source stepping with the search level at 5 V and sampler nodes at -0.9 V.

The search current's divisor was written `{gate_width*period + 5p}` inside the B source. ngspice's listing showed it written out as `/ ( 0.2 ) * ( 2.5e-10 ) + 5e-12`: in a B source each parameter of a brace becomes its own bracket, and the brace's grouping is lost. The current was then a tiny gated term plus a constant 5 pA, which charged the search capacitor's 1 TΩ to 5 V at the operating point and moved the level by nanovolts in the transient. The old generated deck had put a number there.

The deck now sets `.param gate_area = {gate_width*period + 5p}` and divides by `{gate_area}`, and a test holds every brace in the deck's B sources to a single name. With that, the operating point at zero supply solves at once to 0 V on every node, so the deck keeps it in place of `uic`. The 30 dies at tt then gave 15.676 mV against 15.675 mV before the change.
