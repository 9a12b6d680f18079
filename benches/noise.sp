inirung noise figure by .noise
.include benches/fixture.sp
.include cells/lna.sp

xsupply vcc iref 0 supply vdd={vdd}
xdut p1 rfout vcc 0 iref en lna
xenable en vcc 0 enable_driver
xload rfout p2 0 mixer_load

* PORTS
* Source and load resistors are noiseless, so inoise holds the amplifier's own
* noise alone and the post script adds the source at 290 K.
vsource e1 0 dc 0 ac 1
rsource e1 p1 50 noisy=0
rload p2 0 50 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(p2) vsource lin 99 3.1G 8G
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
