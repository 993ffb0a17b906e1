# limits for the characteristics table tests
[[spec]]
name    = "noise"
figure  = "noise.in_rms_pa"
max     = 250
unit    = "pA"
