inirung two-tone intermodulation at 3.4 and 3.5 GHz from a supply ramp
.param lower_hz = 3.4g
.param pin_dbm = -45
vlower src mid dc 0 sin(0 1m {lower_hz} 200n)
vupper mid 0 dc 0 sin(0 1m {lower_hz+100meg} 200n)
.control
tran 3p 600n 530n
wrdata twotone_1.txt v(src) v(port)
alterparam pin_dbm = -40
reset
tran 3p 600n 530n
wrdata twotone_2.txt v(src) v(port)
.endc
.end
