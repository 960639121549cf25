[unit]
kind = "cap_mim_m3_1"
