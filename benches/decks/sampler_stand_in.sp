* sampler input from a common-mode source and two resistors, driven by v(drive) differential
Bplus plus 0 V = {common_mode} + 0.5*v(drive)
Bminus minus 0 V = {common_mode} - 0.5*v(drive)
Rplus plus inp {resistance*rspread}
Rminus minus inn {resistance*rspread}
