# Lane energy over the plan's budget at ff

With the signal detector and the CTLE's input high-pass in, the lane drew 0.264 pJ/bit at ff against the plan's 0.25 pJ/bit (CI run on 2a5f740, transistors). The ring took 2.54 mW of it at 4 GHz, and its power rose by 0.53 mW per GHz across the bands, so almost all of it was the charge of its own stages and 192-fin gate loads.

We scaled every ring stage and gate load to three quarters, with 140-fin loads so that the clock buffers' fixed input keeps its share, and halved the two bias legs that set the starving gates (`doc/design.md`, Energy). The band map moved by under 0.05 %, and the lane now draws 0.162, 0.120 and 0.226 pJ/bit at tt, ss and ff (CI run on 80f9225, transistors), which the project's row energy_budget holds.
