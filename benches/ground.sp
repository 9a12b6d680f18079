inirung S-parameters with 50 pH in the common ground
.include benches/fixture.sp
.include cells/lna.sp

xsupply vcc iref 0 supply vdd={vdd}
* The amplifier returns through 50 pH of ground bond wire. Source, load, mixer
* load and supply stay on the bench ground.
xdut p1 rfout vcc vee iref en lna
* The enable driver is a block of the chip and returns to the amplifier's
* ground. On the bench ground its pMOS gate bridged the on-chip VCC to the
* bench ground across the 50 pH and lowered K by about 0.2 near 29 GHz.
xenable en vcc vee enable_driver
lground vee 0 50p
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
.endc
.end
