# A bench without its load
[rf_m15dbm]
pin_dbm = -15
