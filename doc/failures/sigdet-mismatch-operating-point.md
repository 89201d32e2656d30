# Signal detector mismatch: no one way to the silent operating point

The mismatch bench finds the operating point of the nominal detector on a silent input once, and holds it in every die's run. No single analysis found that point at every corner. On the rectifier detector the plain operating point converged at every corner and `optran` failed. On a draft of the continuous-time detector it was the other way round at tt. At ss and ff with 105 °C, 0.735 V and the passives at 1.2, both failed, and a start from the silent output stage with `.nodeset` worked.

The bench now tries the three in that order and takes the first that converges.
