# Ring: vctrl trim too weak at ss

With the first trim (one-fin NMOS and PMOS devices on vctrl against 160 µA from nbias), vctrl moved the ring by only about ±5 % at ss. The ring_bands run at ss (transistors) gave Kvco = 1.04 GHz/V at 4.0 GHz, and band 7 spanned 9.4 % over vctrl 0.2 to 0.8 vdd against an 8.2 % step below it, short of the 1.3 steps that overlap needs. At ff the same trim gave 2.42 GHz/V.

The trim devices work near mid-rail, where their current follows process and temperature by about a factor of 2.3 from ss to ff, while the current they trim comes from the bench and does not. The trim's share is therefore smallest at ss, which is also the corner where the ring's frequency rises more slowly than its current.

The trimmed current is now 140 µA (35 fins from nbias), which gives ±12 % at tt, ±7.4 % at ss and ±17 % at ff in control current. The ring_bands runs (transistors) give Kvco = 2.23 GHz/V at tt, 1.51 GHz/V at ss and 2.99 GHz/V at ff at the chosen band, and the narrowest band spans 1.32 of its neighbouring steps at ss. The spread of Kvco between corners remains, because the supply leaves no headroom for a degenerated, bias-referred trim across 0.2 to 0.8 vdd.
