# corners for tests/test_tempco_netlists.py: one at the stand-in kit's tnom, one hot with low resistors
kind = "models"
kit = "sky130"

[[corner]]
name = "reference"
process = "tt"
vdd = 1.2
temp = 20

[[corner]]
name = "hot"
process = "ff"
vdd = 1.3
temp = 70
res = "low"
cap = "low"
