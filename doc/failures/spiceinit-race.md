# Parallel decks read a half-written .spiceinit

In the sign-off run the lane bench at ff with doubled wire loads stopped in its sampler characterisation: ngspice reported "Unknown model type bsimcmg_va" and no nmos_lvt. That characterisation runs two decks at once in one folder, and each run rewrote the folder's `.spiceinit` before it started, so one ngspice read the file while the other run had just truncated it, and ran without the OSDI devices.

`spice.prepare` now leaves a `.spiceinit` that is already right alone, and writes a new one under another name and renames it into place.
