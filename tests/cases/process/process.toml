# Three of the combinations, for tests/test_process_record.py and tests/test_datasheet.py

[[corner]]
name = "res_typ_hbt_typ"
process = "tt"
vdd = 3.3
temp = 27
res = "typ"
cap = "typ"
hbt = "typ"

[[corner]]
name = "res_bcs_hbt_wcs"
process = "tt"
vdd = 3.3
temp = 27
res = "bcs"
cap = "typ"
hbt = "wcs"

[[corner]]
name = "res_wcs_hbt_bcs"
process = "tt"
vdd = 3.3
temp = 27
res = "wcs"
cap = "typ"
hbt = "bcs"
