# Two corners of bank/bank.toml, for tests/test_bank_record.py
name = "bank"
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.60
temp = -40
res = "high"
cap = "high"
