# the sizer's [supply] section before it gave every point
[supply]
point = "ff 125 C"
vdd_ua = 150.3
