inirung two-tone intermodulation at 3.4 and 3.5 GHz from the operating point
.param lower_hz = 3.4g
.param pin_dbm = -45
vlower src mid dc 0 sin(0 1m {lower_hz} 0)
vupper mid 0 dc 0 sin(0 1m {lower_hz+100meg} 0)
.control
tran 3p 200n 130n
wrdata twotone_1.txt v(src) v(port)
alterparam pin_dbm = -40
reset
tran 3p 200n 130n
wrdata twotone_2.txt v(src) v(port)
.endc
.end
