kind = "analog"
[[corner]
name = "tt_27C_1v80"
