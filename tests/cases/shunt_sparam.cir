25 ohm shunt resistor between two 50 ohm ports, S-parameters

v1 e1 0 dc 0 ac 1
r1 e1 p1 50
v2 e2 0 dc 0 ac 0
r2 e2 p2 50
vlink p1 p2 dc 0
rshunt p2 0 25

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 100Meg 100G
wrdata sp_port1.txt v(p1) v(p2)
alter v1 ac = 0
alter v2 ac = 1
ac dec 40 100Meg 100G
wrdata sp_port2.txt v(p1) v(p2)
.endc
.end
