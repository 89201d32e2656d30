# Link characterisation: the held samplers made the pulse and detector runs slow

The link model's pulse runs, the CTLE offset step run and the signal detector's path runs carried the eight held samplers with their loads on the CTLE outputs, as the CTLE eye bench does. Their transistors set the pace of runs whose samplers never clock: the pulse part took about 60 CPU s and the detector's about 165.

A held sampler draws charge on its inputs as a capacitance would, so the characterisation now measures that capacitance once, on a triangle about the CTLE output's common mode (`link_params_held.sp`), and puts it on each CTLE output in place of the samplers (`ctle_eye_sampler_load.sp`).

Against the held samplers at tt, ss and ff, the capacitance (7.1, 6.6 and 7.6 fF a leg) moved the pulse by at most 0.23 % of its peak, the signal detector's delays by at most 0.07 % and the step run's figures by less than 0.001 %. It took the pulse part from about 60 to 13 CPU s and the detector's from about 165 to 60.
