kind = "analog"

[[corner]]
name = "tt_27C_1v80"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "swing"
figure = "startup.swing_vpp"
min = 1.2
unit = "V"
