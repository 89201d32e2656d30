# Lane: AC-coupled input started with a bit's offset

The first behavioural lane run at tt put the CTLE output between -170 mV and +500 mV instead of a symmetric eye, and the smallest sampling margin came out at 0.2 mV.

The transmitter's PWL began at the level of the first bit, so the operating point charged the module's 100 nF coupling capacitors to a full differential bit. With 100 Ω behind them the offset decays in about 10 µs, far longer than a 35 ns run, so every bit carried it.

The transmitter now idles at its common mode with zero differential until the first edge, 100 ps into the run. The same behavioural run then gave a symmetric eye and a 167 mV margin.
