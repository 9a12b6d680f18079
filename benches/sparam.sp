inirung S-parameters with 50 ohm ports
.include benches/fixture.sp
.include cells/lna.sp

xsupply vcc iref 0 supply vdd={vdd}
xdut p1 rfout vcc 0 iref en lna
vstep step 0 dc 1
xenable en step vcc 0 enable_buffer
xload rfout p2 0 mixer_load

* PORTS
* Each port is an EMF behind 50 ohm. The post script takes S from the port
* voltages of one run for each driven port.
vport1 e1 0 dc 0 ac 1
rport1 e1 p1 50
vport2 e2 0 dc 0 ac 0
rport2 e2 p2 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save p1 p2

* A 50 MHz grid puts 3.1, 4, 5 and 8 GHz on sweep points. The sweep runs on to
* 100 GHz for the wide stability figure.
ac lin 1999 100Meg 100G
wrdata sp_port1.txt v(p1) v(p2)

alter vport1 ac = 0
alter vport2 ac = 1
ac lin 1999 100Meg 100G
wrdata sp_port2.txt v(p1) v(p2)

* POWERED DOWN
* EN low with the reference still on
alter vstep dc = 0
alter vport1 ac = 1
alter vport2 ac = 0
ac lin 1999 100Meg 100G
wrdata sp_off_port1.txt v(p1) v(p2)

alter vport1 ac = 0
alter vport2 ac = 1
ac lin 1999 100Meg 100G
wrdata sp_off_port2.txt v(p1) v(p2)
.endc
.end
