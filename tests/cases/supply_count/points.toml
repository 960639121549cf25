[supply]
point = "ff 125 C"
vdd_ua = 60.0

[supply.points]
"tt -40" = 41.0
"tt 27" = 42.0
"tt 125" = 43.0
"ss -40" = 31.0
"ss 27" = 32.0
"ss 125" = 33.0
"ff -40" = 51.0
"ff 27" = 52.0
"ff 125" = 60.0
