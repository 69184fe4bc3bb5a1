# Bench conditions for the tests
[strong]
pin_dbm = 0
load_a = 0

[weak]
pin_dbm = -20
load_a = 1e-6
step_dbm = 0
