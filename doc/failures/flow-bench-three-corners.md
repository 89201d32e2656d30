# Flow bench: sign-off ran the flow at every corner

The flow bench says no_corners, and its five locked rows name tt alone, but the stretch row logic_energy names no corner, so sign-off ran the bench at tt, ss and ff: three whole flow runs of about 2500 CPU s each. At nice 10 beside the lanes and the niced ngspice runs, the flow's mostly single-threaded stages got a tenth of a core, global placement's waiting threads spun (664 CPU s in 8.4 minutes, against 23 s alone), and each run took 35 minutes. `.ci/run` on 9c8eb62 took 50.0 minutes against the 45 allowed, with the same figures.

The corners of one sign-off run now share one flow run under a lock beside their own folders (`benches/signoff/flow.py`), the flow runs at the lanes' priority, and its waiting threads sleep (OMP_WAIT_POLICY=PASSIVE). The figures stayed the same to the last digit, and `.ci/run` on b832673 took 31.8 minutes, with the flow at 681 s and 1552 CPU s in the spec group.

The locked limits now give logic_energy the tt corner, so sign-off runs the flow bench once, and the bench runs the flow in its own run folder with no record shared between runs.
