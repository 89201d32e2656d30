# FLL took four windows at the ss gain

With the ss gain (Kvco × 0.677 and C × 1.199 against tt) and the ring started 6.3 % off, the FLL took four 128-cycle windows where the plan allows three (logic bench, case fll_ss_gain, on the link model with model/tt.params). The first pump moved the count from 64.5 to 30.2 counts off, as designed, but the secant step then left +2.2 and -3.9 counts, outside the ±1 count range.

The ring's f(vctrl) is not a straight line. In band 3 of the tt table the slope is 2.43 GHz/V near mid-range and falls by about a quarter below 0.225 V and above 0.475 V, and the V/I's current sags out there too. The first pump measures the steep middle, so the second pump, which carries on outwards, falls short.

The fix is in `rtl/cdr_freq.sv`. A pump that carries on outwards is stretched for the part of it that lies past the curve's bend, whose position the logic places from the gain it measured, and a pump that comes back is shortened by 1/64. The logic bench then takes three windows at ss and ff and two at tt, and a sweep of the model over five gains and offsets of ±1 to ±6.6 % never took four. The bend's constants are fitted to the tt ring table, so a new ring must refit them.
