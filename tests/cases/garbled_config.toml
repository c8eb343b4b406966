[[spec]]
name = "charge_gain"
min = 10
max = 16 mV
