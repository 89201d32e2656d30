# Link model: the baseline after a held idle was five times too large

The model's stage check with model/tt.params gave −0.876 V at the CTLE output after 50 µs of the TX held at +1, where the circuit ends near zero: the module's capacitors hold the whole level, and the pads sit near zero differential. When data then resumed, the model shifted them by about 1.1 V instead of the 0.22 V that the CTLE passes.

The model takes the baseline b in TX levels, one level being 200 mV differential into a matched load, as the pulse response is. The characterisation measured dc_gain per volt of that differential (1.097 at tt), so every baseline came out five times too large.

dc_gain is now the output shift per TX level. It comes from the same fit to the step run that gives the offset loop's parameters, and at tt it is within a few percent of the pulse response's own DC sum.
