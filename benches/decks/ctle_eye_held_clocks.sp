* sampler clocks held low
Vclock0 clk0 0 0
Vclock1 clk1 0 0
Vclock2 clk2 0 0
Vclock3 clk3 0 0
Vclock4 clk4 0 0
Vclock5 clk5 0 0
Vclock6 clk6 0 0
Vclock7 clk7 0 0
