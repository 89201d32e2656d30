# Two margins with doubled-wire-load rows, for the wire-load plot's parser

kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = {wire_scale = 1}

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 105
params = {wire_scale = 1}

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = -40
params = {wire_scale = 1}

[[spec]]
name = "spacing_tt"
figure = "phases.spacing_ps"
max = 5
unit = "ps"
corners = ["tt"]
reason = "the typical corner alone"

[[spec]]
name = "spacing"
figure = "phases.spacing_ps"
max = 5
unit = "ps"

[[spec]]
name = "eye_ss"
figure = "eye.height_mv"
min = 80
unit = "mV"
corners = ["ss"]
reason = "the slow corner alone"

[[spec]]
name = "spacing_wire2x"
figure = "phases.spacing_ps"
max = 5
unit = "ps"
at = {wire_scale = 2}
stretch = true

[[spec]]
name = "eye_wire2x"
figure = "eye.height_mv"
min = 80
unit = "mV"
at = {wire_scale = 2}
corners = ["ss"]
stretch = true
