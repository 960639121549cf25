# No wiring, for the schematic comparison
[wiring_ff]
fold = 0
out = 0
vg = 0
