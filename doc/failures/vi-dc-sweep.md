# V/I characterisation: a DC sweep moved the table

The link characterisation's V/I part finds 77 operating points (idle, and each of the ten inputs high alone, at seven vctrl points), each from scratch with gmin stepping, in 31 to 60 CPU s. A `.dc` sweep of vctrl for each input pattern starts each point from the one before, and at tt it ran in 9.5 CPU s against 52 s for the separate points under the same load.

It moved the table. Of the 154 currents that the deck prints (six digits), 47 changed. The up currents at 0.65 V went from 2.66547 to 2.6661 µA (0.02 %), and the idle currents, 0.2 to 130 pA of leakage, moved by up to 20 %, one of them changing sign. Newton stops anywhere within its tolerances, and from another start it stops at another point.

The model's parameters must stay the same to their printed digits, so the V/I part keeps its separate operating points.
