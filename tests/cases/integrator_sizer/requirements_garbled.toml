# requirements with a broken line, for the integrator sizer's input test
[timing]
period_ns = 15.625
phi1_fall_ns = 5.8125 5.9625
