# No wiring and no coupling, for the schematic comparison
[wiring_ff]
fold = 0
out = 0
vg = 0

[coupling_ff]
fold_fold = 0
fold_own_out = 0
fold_other_out = 0
