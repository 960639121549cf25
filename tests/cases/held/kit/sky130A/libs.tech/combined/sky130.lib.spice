* a kit with no models, for the held deck on resistors
.lib ff
.param kit_corner = 1
.endl ff
