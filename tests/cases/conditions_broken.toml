# A power that is not a number
[broken]
pin_dbm = "minus fifteen"
load_a = 2e-6
