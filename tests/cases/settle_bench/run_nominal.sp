* settle case
.param rise2 = 7.8125n
.param fall2 = 15.375n
.param hold = 30n
.control
tran 5p 45.375n 0 20p
tran 5p 45.375n 0 20p
.endc
.end
