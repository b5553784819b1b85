# Project rows for the corner table tests
[[spec]]
name = "iq_tc"
figure = "iq_tc.iq_ua"
max = 10
unit = "uA"
at = {iload = "50u"}

[[spec]]
name = "pm_tc"
figure = "loop_tc.pm_deg"
min = 45
unit = "deg"
