# Design of the receive lane

The lane takes 16 Gb/s NRZ from the pads and gives a 16-bit word at 1 GHz. A four-stage differential ring at 4 GHz gives eight phases 31.25 ps apart, and each phase clocks one StrongARM sampler through its own buffer. Samplers at ph0, ph2, ph4 and ph6 take data (d0..d3) and those at ph1, ph3, ph5 and ph7 take edges (e0..e3), so one ring cycle carries four bits and the ring both retimes and demultiplexes the data. Bit 4n + k is d(k) of ring cycle n.

## Blocks

| Block | Ports | What it does |
|---|---|---|
| cdr_bias | ibias vdd vss nbias pbias vcm | Mirrors the bench's 20 µA into 4 µA-a-fin NMOS and PMOS diodes, and gives vcm = 0.65 vdd from a divider |
| cdr_term | padp padn vcm vss | 2 × 50 Ω to vcm, with 2 pF on vcm |
| cdr_ctle | inp inn outp outn nbias vdd vss | One source-degenerated stage with 300 Ω loads. Its tail copies a replica of the load resistor, so the output common mode holds at 0.525 to 0.527 V at tt, ss and ff (`benches/ctle/design.py`, transistors). nbias is not used |
| cdr_sampler | inp inn clk outp outn vdd vss | StrongARM with a 40-fin input pair and a NAND SR latch |
| cdr_ring | vctrl band0 band1 band2 ph0..ph7 nbias vdd vss | Current-starved pseudo-differential ring with skip and keeper inverters. The starving current is mirrored from nbias and scaled by three band stages, and vctrl trims it |
| cdr_clkbuf | in out vdd vss | Two inverters from a ring phase to a sampler clock. Every phase drives two, so taps load the ring like sampler phases |
| cdr_pd | d0..d3 e0..e3 pd_en up0..up3 dn0..dn3 vdd vss | Alexander decisions gated by t(k) = d(k) xor d(k+1), both low without a transition or with pd_en low |
| cdr_vi | up0..up3 dn0..dn3 fll_up fll_dn vctrl nbias pbias vdd vss | Four 4 µA units and one FLL unit. Each unit's current is steered either to vctrl or to a dump node held at vctrl, which keeps leakage and injected charge low |
| cdr_filter | vctrl vctrl_rst vdd vss | 1 kΩ in series with 3.2 pF, a 160 fF ripple cap, and a switch that parks vcap at vdd/2 |
| cdr_div | in c1g0..c1g3 vdd vss | Johnson divide-by-four of ring tap 1, four 1 GHz phases one ring cycle apart |
| cdr_deser | d0..d3 ph c1g0..c1g3 q0..q15 clk1g vdd vss | Re-latches d0 and d1 on ring tap 5, captures one ring cycle on each 1 GHz phase, and registers the word on the falling edge of clk1g |

## Loop

An up decision sources 4 µA into vctrl and a down decision sinks it. Through the 1 kΩ resistor each unit moves vctrl by 4 µA × 1 kΩ = 4 mV while it flows, which at the ring's 2.25 GHz/V at tt (ring_bands, transistors) is a proportional step of about 9 MHz, 0.2 % a decision. The 3.2 pF integrates the same current. The PD has no clock, so for part of each ring cycle a slice sees inputs from two cycles. On random data the up and down parts of that window cancel when data and edge samplers resolve equally fast.

Until the logic exists, the lane bench holds pd_en high and the FLL pumps off, and starts vctrl and the band where the ring characterisation at the same corner gives 4.0 GHz.

## Temperature

In a sweep of the ring alone at ss and ff (transistors, a design run not kept in the tree), at a fixed band and vctrl the ring ran 20 to 27 % faster at 105 °C than at -40 °C, because its starving current is mirrored from the bench's fixed 20 µA. A band chosen at one end of the temperature range then misses 4.0 GHz at the other, by up to 11.0 % at tt, 11.0 % at ss and 6.4 % at ff (ring_bands, transistors, held_band_error_pct, the worse of its two directions). The row held_band stays open until the starving current gets a temperature coefficient that cancels the drift, or the bands widen enough to cover it within the V/I's compliance.

## Logic, not built yet

The logic runs on clk1g and the bench's 125 MHz reference. Two rules from the review of the plan bind it.

- A transistor signal detector at the CTLE output, not word activity, enables pd_en and the counting of TRACK attempts. Otherwise a silent input, with one data sampler whose offset sits within the noise, toggles the words and the PD pumps vctrl to a rail.
- The band search keeps the count of every band it measures, band 0 included where it is a candidate, and chooses the band whose count lies nearest the target. A binary search that keeps the highest band below the target can end on a band that needs vctrl past the V/I's compliance while its neighbour needed almost nothing.
